CXX ?= g++
CXXFLAGS = -std=c++17 -O2 -Wall -Wextra -Werror
DEPFLAGS = -MMD -MP

BUILD = build
BIN = $(BUILD)/bin

MEASURE_SOURCES = measure/waveform.cpp measure/figures.cpp measure/command.cpp
MEASURE_OBJECTS = $(MEASURE_SOURCES:%.cpp=$(BUILD)/obj/%.o)
MEASURE_TEST_SOURCES = tests/measure/signals.cpp tests/measure/measure_tests.cpp
MEASURE_TEST_OBJECTS = $(MEASURE_TEST_SOURCES:%.cpp=$(BUILD)/obj/%.o)

.PHONY: measure test-measure clean

measure: $(BIN)/shoclk-measure

test-measure: $(BIN)/shoclk-measure-tests
	$(BIN)/shoclk-measure-tests tests/cases/measure $(BUILD)/tests/measure

$(BIN)/shoclk-measure: $(MEASURE_OBJECTS) $(BUILD)/obj/measure/main.o
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ $^

$(BIN)/shoclk-measure-tests: $(MEASURE_OBJECTS) $(MEASURE_TEST_OBJECTS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ $^

$(BUILD)/obj/%.o: %.cpp
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $(DEPFLAGS) -I. -c $< -o $@

clean:
	rm -rf $(BUILD)

-include $(MEASURE_OBJECTS:.o=.d) $(BUILD)/obj/measure/main.d $(MEASURE_TEST_OBJECTS:.o=.d)

# sign-off and design runs

SIGNOFF = signoff
CONFIG = signoff/shoclk.toml
export PDK_ROOT ?= /opt/pdk

.PHONY: test lock-typical ring-typical plots crossings

test: measure
	tests/run

lock-typical: measure
	$(SIGNOFF) sim $(CONFIG) loop --corner typ | tee $(BUILD)/lock-typical.log
	bench/plot_lock.sh build/signoff/shoclk.sim.loop/spec/loop/typ/loop.data doc/lock_typical.png

ring-typical: measure
	$(SIGNOFF) sim $(CONFIG) ring --corner typ | tee $(BUILD)/ring-typical.log

plots: ring-typical lock-typical
	bench/plot_tuning.sh $(BUILD)/ring-typical.log doc/tuning_curves.png

# loop model targets

VERILATOR ?= verilator
VERILATOR_ROOT_DIR = $(shell $(VERILATOR) --getenv VERILATOR_ROOT 2>/dev/null)
VERILATED = $(BUILD)/model/verilated

MODEL_SOURCES = model/parameters.cpp model/analog.cpp model/loop.cpp model/analysis.cpp model/command.cpp
MODEL_OBJECTS = $(MODEL_SOURCES:%.cpp=$(BUILD)/obj/%.o)
MODEL_TEST_SOURCES = tests/model/model_tests.cpp
MODEL_TEST_OBJECTS = $(MODEL_TEST_SOURCES:%.cpp=$(BUILD)/obj/%.o)
MODEL_CONTROLLER = $(BUILD)/obj/model/verilated_controller.o $(VERILATED)/Vshoclk_ctrl__ALL.a $(VERILATED)/libverilated.a

# what a bench links to drive the loop: $(MODEL_LIBRARY) with -pthread, and model/loop.hpp
MODEL_LIBRARY = $(BUILD)/model/libshoclk_model.a $(MODEL_CONTROLLER)

.PHONY: model model-library test-model

model: $(BIN)/shoclk-model

model-library: $(MODEL_LIBRARY)

$(BUILD)/model/libshoclk_model.a: $(MODEL_OBJECTS)
	@mkdir -p $(@D)
	rm -f $@
	ar rcs $@ $^

test-model: $(BIN)/shoclk-model-tests $(BIN)/shoclk-model
	$(BIN)/shoclk-model-tests tests/cases/model $(BUILD)/tests/model

# controller through Verilator, built with its own make file
$(VERILATED)/Vshoclk_ctrl__ALL.a $(VERILATED)/libverilated.a &: $(CONTROLLER_SOURCES)
	@mkdir -p $(VERILATED)
	$(VERILATOR) --cc --build -j 2 --Mdir $(VERILATED) --top-module shoclk_ctrl \
		-CFLAGS "-std=c++17 -O2" $(CONTROLLER_SOURCES) > $(VERILATED)/build.log 2>&1 || \
		{ tail -20 $(VERILATED)/build.log >&2; exit 1; }

# Verilator's own headers are included as system headers, so the project's -Werror stays on
$(BUILD)/obj/model/verilated_controller.o: model/verilated_controller.cpp $(VERILATED)/Vshoclk_ctrl__ALL.a
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $(DEPFLAGS) -I. -isystem $(VERILATED) -isystem $(VERILATOR_ROOT_DIR)/include \
		-isystem $(VERILATOR_ROOT_DIR)/include/vltstd -c $< -o $@

$(BIN)/shoclk-model: $(MODEL_OBJECTS) $(BUILD)/obj/model/main.o $(MODEL_CONTROLLER)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ $^ -pthread

$(BIN)/shoclk-model-tests: $(MODEL_OBJECTS) $(MODEL_TEST_OBJECTS) $(MODEL_CONTROLLER)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ $^ -pthread

-include $(MODEL_OBJECTS:.o=.d) $(BUILD)/obj/model/main.d $(BUILD)/obj/model/verilated_controller.d \
	$(MODEL_TEST_OBJECTS:.o=.d)

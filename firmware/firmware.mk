# bring-up code in C and its tests on the loop model

FIRMWARE_CC = gcc
FIRMWARE_CFLAGS = -std=c99 -Wall -Wextra -Werror -pedantic -O2
FIRMWARE_OBJECT = $(BUILD)/obj/firmware/shoclk.o
FIRMWARE_TEST_OBJECTS = $(BUILD)/obj/tests/firmware/firmware_tests.o

.PHONY: firmware test-firmware

firmware: $(FIRMWARE_OBJECT)

# The object may call nothing outside itself, so a loop that the compiler turns into memset fails here.
$(FIRMWARE_OBJECT): firmware/shoclk.c firmware/shoclk.h
	@mkdir -p $(@D)
	$(FIRMWARE_CC) $(FIRMWARE_CFLAGS) -c $< -o $@.tmp
	@undefined=$$(nm -u $@.tmp); \
	if [ -n "$$undefined" ]; then echo "firmware: shoclk.o calls outside itself: $$undefined" >&2; rm -f $@.tmp; exit 1; fi
	mv $@.tmp $@

test-firmware: $(BIN)/shoclk-firmware-tests
	$(BIN)/shoclk-firmware-tests tests/cases/logic tests/cases/firmware

$(BIN)/shoclk-firmware-tests: $(FIRMWARE_TEST_OBJECTS) $(FIRMWARE_OBJECT) $(MODEL_LIBRARY)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ $^ -pthread

-include $(FIRMWARE_TEST_OBJECTS:.o=.d)

# controller targets

CONTROLLER_SOURCES = rtl/shoclk_sync.sv rtl/shoclk_reset_sync.sv rtl/shoclk_handshake.sv \
	rtl/shoclk_watchdog.sv rtl/shoclk_registers.sv rtl/shoclk_band_table.sv \
	rtl/shoclk_sequencer.sv rtl/shoclk_feedback.sv rtl/shoclk_ctrl.sv
CONTROLLER_BUILD = $(BUILD)/controller

.PHONY: lint-controller test-controller-reset

lint-controller:
	verilator --lint-only -Wall --top-module shoclk_ctrl $(CONTROLLER_SOURCES)

# the design has no timescale of its own and takes the testbench's, which goes first
$(CONTROLLER_BUILD)/reset_test.vvp: tests/logic/reset_test.sv $(CONTROLLER_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -Wno-timescale -s reset_test -o $@ $^

test-controller-reset: $(CONTROLLER_BUILD)/reset_test.vvp
	vvp -n $< > $(CONTROLLER_BUILD)/reset_test.log
	grep '^reset_' $(CONTROLLER_BUILD)/reset_test.log
	grep -qx 'reset_unknowns = 0' $(CONTROLLER_BUILD)/reset_test.log

# self-checking bench around the loop model; the model's variables are read at the second expansion,
# because model.mk is included after this file
.PHONY: controller-bench
.SECONDEXPANSION:

controller-bench: $(BIN)/shoclk-logic-bench
	$(BIN)/shoclk-logic-bench tests/cases/logic

$(BIN)/shoclk-logic-bench: $(BUILD)/obj/tests/logic/logic_bench.o $$(MODEL_LIBRARY)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ $^ -pthread

-include $(BUILD)/obj/tests/logic/logic_bench.d

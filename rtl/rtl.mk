# RTL: the d_cosim build of hantic_ctrl and its Icarus testbenches

RTL_BUILD     := build/rtl
RTL_SOURCES   := rtl/hantic_ctrl.sv
SHORT_STARTUP := 16
IVERILOG      ?= iverilog
VVP           ?= vvp

.PHONY: rtl logic-test logic-bench logic-reset

rtl: $(RTL_BUILD)/hantic_ctrl.vvp $(RTL_BUILD)/hantic_ctrl_short.vvp

$(RTL_BUILD):
	mkdir -p $@

# ngspice lowers the case of the path in sim_args, so the file name stays lower case
$(RTL_BUILD)/hantic_ctrl.vvp: rtl/hantic_ctrl_cosim.sv $(RTL_SOURCES) | $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s hantic_ctrl_cosim -o $@ $^

# Short startup clear for the benches that need no product start. The operating point
# already holds the cells on VCLR, so a bench gains nothing from the product's 256 cycles.
$(RTL_BUILD)/hantic_ctrl_short.vvp: rtl/hantic_ctrl_cosim.sv $(RTL_SOURCES) | $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s hantic_ctrl_cosim -P hantic_ctrl_cosim.STARTUP=$(SHORT_STARTUP) -o $@ $^

# Each bench prints its figure last; a bench that does not run leaves no such line and fails
$(RTL_BUILD)/tb_hantic_ctrl.vvp: tests/rtl/tb_hantic_ctrl.sv $(RTL_SOURCES) | $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s tb_hantic_ctrl -o $@ $^

$(RTL_BUILD)/tb_hantic_ctrl_reset.vvp: tests/rtl/tb_hantic_ctrl_reset.sv rtl/hantic_ctrl_cosim.sv $(RTL_SOURCES) | $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s tb_hantic_ctrl_reset -o $@ $^

logic-bench: $(RTL_BUILD)/tb_hantic_ctrl.vvp
	$(VVP) -n $< > $(RTL_BUILD)/logic_bench.log; cat $(RTL_BUILD)/logic_bench.log
	tail -n 1 $(RTL_BUILD)/logic_bench.log | grep -qx 'failures = 0'

logic-reset: $(RTL_BUILD)/tb_hantic_ctrl_reset.vvp
	$(VVP) -n $< > $(RTL_BUILD)/logic_reset.log; cat $(RTL_BUILD)/logic_reset.log
	tail -n 1 $(RTL_BUILD)/logic_reset.log | grep -qx 'unknowns = 0'

logic-test: logic-bench logic-reset

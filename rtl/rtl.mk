# RTL: the d_cosim build of hantic_ctrl, the real-number model and their Icarus testbenches

RTL_BUILD     := build/rtl
RTL_SOURCES   := rtl/hantic_ctrl.sv
MODEL_SOURCES := model/hantic_model_pkg.sv model/hantic_model.sv
SHORT_STARTUP := 16
IVERILOG      ?= iverilog
VVP           ?= vvp

# Fitted model parameters for the logic bench (make logic MODEL_PARAMS=FILE); the package
# defaults stand without them
MODEL_PARAMS  ?=
MODEL_ARGS    := $(if $(MODEL_PARAMS),+params=$(MODEL_PARAMS))

.PHONY: rtl logic logic-test logic-bench logic-reset model-smoke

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

# Each bench prints its figure last; a bench that does not run leaves no such line and fails.
# The model's package is compiled ahead of the files that import it.
$(RTL_BUILD)/tb_hantic_ctrl.vvp: $(MODEL_SOURCES) tests/rtl/tb_hantic_ctrl.sv $(RTL_SOURCES) | $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s tb_hantic_ctrl -o $@ $^

$(RTL_BUILD)/tb_hantic_ctrl_reset.vvp: tests/rtl/tb_hantic_ctrl_reset.sv rtl/hantic_ctrl_cosim.sv $(RTL_SOURCES) | $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s tb_hantic_ctrl_reset -o $@ $^

$(RTL_BUILD)/tb_hantic_model.vvp: $(MODEL_SOURCES) model/tb_hantic_model.sv | $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s tb_hantic_model -o $@ $^

logic-bench: $(RTL_BUILD)/tb_hantic_ctrl.vvp
	$(VVP) -n $< $(MODEL_ARGS) > $(RTL_BUILD)/logic_bench.log; cat $(RTL_BUILD)/logic_bench.log
	tail -n 1 $(RTL_BUILD)/logic_bench.log | grep -qx 'failures = 0'

logic-reset: $(RTL_BUILD)/tb_hantic_ctrl_reset.vvp
	$(VVP) -n $< > $(RTL_BUILD)/logic_reset.log; cat $(RTL_BUILD)/logic_reset.log
	tail -n 1 $(RTL_BUILD)/logic_reset.log | grep -qx 'unknowns = 0'

# The model against its own equations, with the defaults and with every term of the file set
model-smoke: $(RTL_BUILD)/tb_hantic_model.vvp
	$(VVP) -n $< > $(RTL_BUILD)/model_smoke.log; cat $(RTL_BUILD)/model_smoke.log
	tail -n 1 $(RTL_BUILD)/model_smoke.log | grep -qx 'failures = 0'
	$(VVP) -n $< +params=tests/cases/model_smoke.params > $(RTL_BUILD)/model_smoke_file.log; cat $(RTL_BUILD)/model_smoke_file.log
	tail -n 1 $(RTL_BUILD)/model_smoke_file.log | grep -qx 'failures = 0'

# Both figures of the logic bench for signoff, which judges them, so this fails only when a
# bench did not run to its last line
logic: $(RTL_BUILD)/tb_hantic_ctrl.vvp $(RTL_BUILD)/tb_hantic_ctrl_reset.vvp
	$(VVP) -n $(RTL_BUILD)/tb_hantic_ctrl.vvp $(MODEL_ARGS) > $(RTL_BUILD)/logic_bench.log; cat $(RTL_BUILD)/logic_bench.log
	$(VVP) -n $(RTL_BUILD)/tb_hantic_ctrl_reset.vvp > $(RTL_BUILD)/logic_reset.log; cat $(RTL_BUILD)/logic_reset.log
	tail -n 1 $(RTL_BUILD)/logic_bench.log | grep -qx 'failures = [0-9]*'
	tail -n 1 $(RTL_BUILD)/logic_reset.log | grep -qx 'unknowns = [0-9]*'

logic-test: model-smoke logic-bench logic-reset

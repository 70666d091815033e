logic_sources = $(sort $(wildcard rtl/*.sv))
logic_run = build/logic

logic-lint:
	verilator --lint-only -Wall --top-module yanvel_ctrl $(logic_sources)

# no latch may come out of synthesis
logic-synth:
	@mkdir -p $(logic_run)
	yosys -q -l $(logic_run)/synth.log -p "read_slang $(logic_sources); synth -top yanvel_ctrl; \
	  select -assert-none t:\$$_DLATCH* t:\$$*dlatch* t:\$$_SR_*"

logic-directed:
	@mkdir -p $(logic_run)/directed
	iverilog -g2012 -o $(logic_run)/directed/directed.vvp -s yanvel_ctrl_tb $(logic_sources) \
	  tests/logic/yanvel_ctrl_tb.sv
	vvp -n $(logic_run)/directed/directed.vvp > $(logic_run)/directed/directed.log
	cat $(logic_run)/directed/directed.log
	grep -Eqx '[1-9][0-9]* passed, 0 failed' $(logic_run)/directed/directed.log

logic-reset:
	@mkdir -p $(logic_run)/reset
	bash benches/logic_reset.sh $(logic_run)/reset > $(logic_run)/reset/figure.txt
	cat $(logic_run)/reset/figure.txt
	grep -qx 'unknown_outputs = 0' $(logic_run)/reset/figure.txt

logic-test: logic-lint logic-synth logic-directed logic-reset

test: logic-test

.PHONY: logic-lint logic-synth logic-directed logic-reset logic-test

loop_corner ?= ss_125C_1v71
loop_run = build/loop/$(loop_corner)
loop_fit ?= $(loop_run)/fit/fit.txt
loop_cells = $(shell awk '/^cells = \[/,/\]/' signoff/yanvel.toml | tr -d '[],"' | sed 's/^cells = //')

# the environment that sign-off gives a bench, for a run folder $(1) at $(loop_corner)
loop_env = mkdir -p $(1) && tools/header $(loop_corner) > $(1)/header.spice && \
  tools/cells $(loop_cells) > $(1)/cells.spice && \
  export SIGNOFF_DIR=$(abspath $(1)) SIGNOFF_CORNER=$(loop_corner) \
    SIGNOFF_HEADER=$(abspath $(1))/header.spice SIGNOFF_NETLIST=$(abspath $(1))/cells.spice \
    SIGNOFF_PROCESS=$(firstword $(subst _, ,$(loop_corner))) \
    SIGNOFF_VDD=$$(sed -n 's/^\.param vdd=//p' $(1)/header.spice) \
    SIGNOFF_TEMP=$$(sed -n 's/^\.temp //p' $(1)/header.spice)

build/loop/%/fit/fit.txt: build/bin/yanvel-meas extracted
	$(call loop_env,build/loop/$*/fit) && bash benches/fit.sh > build/loop/$*/fit/figures.txt

# the delay modulation measurement with both runs held, which must read near zero
loop-floor: $(loop_fit) build/bin/yanvel-model extracted
	$(call loop_env,$(loop_run)/floor) && fit=$(abspath $<) LOOP_CASE=floor bash benches/loop.sh \
	  > $(loop_run)/floor/figures.txt
	cat $(loop_run)/floor/figures.txt

# a 1 mV square wave on vbn at the reference rate, read within 20% of its expected modulation
loop-square: $(loop_fit) build/bin/yanvel-model extracted
	$(call loop_env,$(loop_run)/square) && fit=$(abspath $<) LOOP_CASE=square bash benches/loop.sh \
	  > $(loop_run)/square/figures.txt || { cat $(loop_run)/square/figures.txt; exit 1; }
	cat $(loop_run)/square/figures.txt

# the whole loop once at 400 MHz, typical corner
loop-400:
	$(MAKE) loop_corner=tt_25C_1v80 loop-400-run

loop-400-run: $(loop_fit) build/bin/yanvel-model extracted
	$(call loop_env,$(loop_run)/400) && fit=$(abspath $<) LOOP_CASE=400 LOOP_FORM=full bash benches/loop.sh \
	  > $(loop_run)/400/figures.txt || { cat $(loop_run)/400/figures.txt; exit 1; }
	cat $(loop_run)/400/figures.txt

.PHONY: loop-floor loop-square loop-400 loop-400-run

# the drawn leaf cells; gdstk lives in build/venv, which .ci/run installs from the package registry
layout_python = build/venv/bin/python
layout_cells = delay_cell band_load

layout: $(patsubst %,build/gds/%.gds,$(layout_cells))

build/gds/%.gds: layout/%.py layout/sky130.py
	@mkdir -p $(@D)
	$(layout_python) $< $@

test: layout

.PHONY: layout

# the extracted netlists, capacitance only, as sign-off extracts them for its benches; the runs
# outside sign-off (fits, loop cases, sweeps) read these through tools/cells
extracted: $(patsubst %,build/extracted/%.spice,$(layout_cells))

build/extracted/%.spice: build/gds/%.gds circuits/%.spice
	signoff extract signoff/yanvel_stage.toml $*

.PHONY: extracted

# pictures of the drawn cells for the datasheet, made by hand and committed
layout-plots: layout
	$(foreach cell,$(layout_cells),$(PYTHON_EXE) doc/plots/layout.py build/gds/$(cell).gds doc/plots/$(cell)_layout.png &&) true

.PHONY: layout-plots

VERILATOR ?= verilator
logic_sources ?= $(sort $(wildcard rtl/*.sv))
verilated ?= build/model/verilated
verilator_root = $(shell $(VERILATOR) --getenv VERILATOR_ROOT)
verilator_flags = -isystem $(verilator_root)/include -isystem $(verilator_root)/include/vltstd -I$(verilated)

model_objects = build/model/fit.o build/model/loop.o build/model/analysis.o
logic_libraries = $(verilated)/libVyanvel_ctrl.a $(verilated)/libverilated.a

all: build/bin/yanvel-model build/bin/yanvel-logic-bench

build/bin/yanvel-model-tests: build/model/tests/test_model.o $(model_objects)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ $^

build/bin/yanvel-model: build/model/main.o build/model/closed.o $(model_objects) $(logic_libraries)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ $^ -pthread

build/bin/yanvel-logic-bench: build/model/bench.o build/model/closed.o $(model_objects) $(logic_libraries)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ $^ -pthread

build/model/%.o: model/%.cpp
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -Imodel -MMD -MP -c -o $@ $<

# the objects that see the Verilated logic wait for its headers
build/model/closed.o build/model/bench.o: build/model/%.o: model/%.cpp $(verilated)/libVyanvel_ctrl.a
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -Imodel $(verilator_flags) -MMD -MP -c -o $@ $<

$(verilated)/libverilated.a: $(verilated)/libVyanvel_ctrl.a

$(verilated)/libVyanvel_ctrl.a: $(logic_sources)
	@test -n "$(logic_sources)" || { echo "model: no logic sources, rtl/yanvel_ctrl.sv is missing" >&2; exit 1; }
	rm -rf $(verilated)
	$(VERILATOR) --cc --build -j 2 --top-module yanvel_ctrl -Mdir $(verilated) -CFLAGS "-O2" $(logic_sources)

model-test: build/bin/yanvel-model-tests
	build/bin/yanvel-model-tests

test: model-test

# a fixed input, so the CPU time compares from one build to the next
model-benchmark: build/bin/yanvel-model
	build/bin/yanvel-model benchmark tests/cases/model_typical.fit

clean: clean-model

clean-model:
	rm -rf build/model/*.o build/model/*.d build/model/tests $(verilated) build/bin/yanvel-model \
	  build/bin/yanvel-model-tests build/bin/yanvel-logic-bench

.PHONY: model-test model-benchmark clean-model

-include $(wildcard build/model/*.d build/model/tests/*.d)

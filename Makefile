CXX = g++
CXXFLAGS = -std=c++17 -O2 -Wall -Wextra

objects = build/meas/wave.o build/meas/figures.o

all: build/bin/yanvel-meas

build/bin/yanvel-meas: build/meas/main.o $(objects)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ $^

build/bin/yanvel-meas-tests: build/meas/tests/test_meas.o $(objects)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ $^

build/meas/%.o: meas/%.cpp
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -Imeas -MMD -MP -c -o $@ $<

# everything is built first, so that benches running side by side never build at once; the tests
# also run the program itself, to check its exit codes; the circuit check must pass on
# the blocks and find all five faults of the case that breaks each of its rules once
test: all build/bin/yanvel-meas-tests build/bin/yanvel-meas
	bash tests/check_circuits.sh
	bash tests/check_circuits.sh tests/cases/bad_block.spice | grep -qx 'circuit check: 1 files, 5 faults'
	build/bin/yanvel-meas-tests build/bin/yanvel-meas

# build/sim holds simulation runs, so only the program's own outputs go
clean:
	rm -rf build/meas build/bin/yanvel-meas build/bin/yanvel-meas-tests

.PHONY: all test clean

# the model, the logic and the longer sweeps, one fragment each
include $(sort $(wildcard make/*.mk))

-include $(wildcard build/meas/*.d build/meas/tests/*.d)

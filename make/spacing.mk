# the spacing bench's other bands, a 40 MHz reference and codes found at the corner, outside CI;
# SAMPLES, JOBS and CASES as in benches/spacing_sweep.sh, results in build/spacing-sweep/results.txt
spacing-sweep: build/bin/yanvel-meas extracted
	bash benches/spacing_sweep.sh build/spacing-sweep

.PHONY: spacing-sweep

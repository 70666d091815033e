# every block's shortest bench at the crossings of the corners, outside CI; JOBS sets the
# simulations run at once, and the verdicts stay in build/crossings/verdicts.txt
crossings:
	bash benches/crossings.sh run build/crossings
	bash benches/crossings.sh judge build/crossings > build/crossings/verdicts.txt; \
	  status=$$?; cat build/crossings/verdicts.txt; exit $$status

.PHONY: crossings

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all cosim link test pytest signoff crossings clean

all: link

cosim: build/cosim/cal_sar.so

# vlnggen names its output after the first .v file, and these are .sv, so it writes .so
build/cosim/cal_sar.so: rtl/cal_sar.sv rtl/cal_sar_cosim.sv
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --top-module cal_sar_cosim \
		../../rtl/cal_sar_cosim.sv ../../rtl/cal_sar.sv > vlnggen.log 2>&1
	mv build/cosim/.so $@

link: cosim
	signoff sim signoff/estia.toml link --corner tt --samples 0

pytest:
	$(PYTHON) -m pytest -q tests

signoff: cosim
	@status=0; for config in $(RUNS); do signoff run $$config || status=1; done; exit $$status

test: pytest signoff

# each block's shortest bench at the crossings of the ranges, outside the sign-off run
CROSSINGS := ss_cold_typical_rc ff_hot_low_supply ss_low_rc ff_high_rc
CROSSING_BENCHES := ac core_ac rgc dcloop_ota dcloop_loop s2d_ac buffer_ac trimdac_codes comparator_decide

crossings: cosim
	@mkdir -p build/crossings; status=0; \
	for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
		signoff sim signoff/crossings/crossings.toml $$bench --corner $$corner --samples 0 \
			> build/crossings/$$bench.$$corner.txt 2>&1 || status=1; \
		grep -h "^$$bench \|^row \|rror" build/crossings/$$bench.$$corner.txt; \
	done; done; exit $$status

clean:
	rm -rf build

PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all cosim layout link droop link_400 test pytest signoff crossings plots characteristics ber_curve linearity spectrum calibration_sweep clean

all: link

cosim: build/cosim/cal_sar.so

# vlnggen names its output after the first .v file, and these are .sv, so it writes .so
build/cosim/cal_sar.so: rtl/cal_sar.sv rtl/cal_sar_cosim.sv
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --top-module cal_sar_cosim \
		../../rtl/cal_sar_cosim.sv ../../rtl/cal_sar.sv > vlnggen.log 2>&1
	mv build/cosim/.so $@

# writes build/gds/core.gds and doc/core_layout.png
layout:
	$(PYTHON_EXE) layout/core.py

link: cosim layout
	signoff sim signoff/estia.toml link --corner tt --samples 0

# the testbenches of the 72-digit runs, at one corner while designing
CORNER ?= tt
droop: cosim layout
	signoff sim signoff/estia.toml droop --corner $(CORNER) --samples 0 --out build/sim/droop_$(CORNER)

link_400: cosim layout
	signoff sim signoff/estia.toml link_400 --corner $(CORNER) --samples 0 --out build/sim/link_400_$(CORNER)

# the spec folder of a signoff run, or signoff sim folders
RECORDS ?= build/signoff/estia/spec
BER_CURVE ?= build/records/ber_curve.csv

# doc/core_layout.png comes from make layout and is not redrawn here
# RUN_COMMIT names the commit of the recorded run where the tree has moved on since
plots: doc/core_layout.png
	$(PYTHON) doc/plots.py $(RECORDS) --ber $(BER_CURVE) $(if $(RUN_COMMIT),--commit $(RUN_COMMIT))

# the datasheet's tables, from the last signoff run of estia.toml
RUN_COMMIT ?=
characteristics:
	$(PYTHON) doc/characteristics.py build/signoff/estia --commit $(or $(RUN_COMMIT),$$(git describe --always --dirty)) \
		> doc/characteristics.rst.new && mv doc/characteristics.rst.new doc/characteristics.rst
	$(PYTHON) doc/characteristics.py build/signoff/estia --model --commit $(or $(RUN_COMMIT),$$(git describe --always --dirty)) \
		> doc/model_figures.rst.new && mv doc/model_figures.rst.new doc/model_figures.rst

pytest:
	$(PYTHON) -m pytest -q tests

signoff: cosim layout
	@status=0; for config in $(RUNS); do signoff run $$config || status=1; done; exit $$status

test: pytest signoff

# each block's shortest bench at the crossings of the ranges, outside the sign-off run
CROSSINGS := ss_cold_typical_rc ff_hot_low_supply ss_low_rc ff_high_rc
CROSSING_BENCHES := ac core_ac rgc dcloop_ota dcloop_loop s2d_ac buffer_ac trimdac_codes comparator_decide

crossings: cosim layout
	@mkdir -p build/crossings; status=0; \
	for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
		signoff sim signoff/crossings/crossings.toml $$bench --corner $$corner --samples 0 \
			> build/crossings/$$bench.$$corner.txt 2>&1 || status=1; \
		grep -h "^$$bench \|^row \|rror" build/crossings/$$bench.$$corner.txt; \
	done; done; exit $$status

# long records of the model, outside the sign-off run, from its parameters at tt
PARAMETERS := build/records/parameters_tt.json
LONG_RECORDS := ber_curve linearity spectrum calibration_sweep

$(PARAMETERS): $(filter-out model/long_records.py,$(wildcard model/*.py)) $(wildcard cells/*.spice)
	$(MAKE) cosim layout
	signoff sim signoff/estia.toml model --corner tt --samples 0
	mkdir -p build/records
	cp build/signoff/estia.sim.model/spec/model/tt/parameters.json $@

$(LONG_RECORDS): $(PARAMETERS)
	@$(PYTHON) -m model.long_records $@ $(PARAMETERS) > build/records/$@.txt; status=$$?; \
		cat build/records/$@.txt; exit $$status

clean:
	rm -rf build

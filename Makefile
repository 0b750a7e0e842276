PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all cosim link test pytest signoff clean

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

clean:
	rm -rf build

.PHONY: layout

PYTHON_EXE ?= python3

layout:
	$(PYTHON_EXE) layout/core.py

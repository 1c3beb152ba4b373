PYTHON ?= python3
CONFIG := signoff/lpf.toml
COSIM := build/lpf_cal_cosim.vvp
MODEL := build/lpf_biquad.osdi
JOBS ?= 8

.PHONY: all rtl model tables layout layout-rules test pytest signoff pending clean review-r1 review-r5 monte-carlo crossings

all: rtl layout
	$(PYTHON) -m lpf.calibrate_tt $(CONFIG)

rtl: $(COSIM)

$(COSIM): rtl/lpf_cal.sv tb/lpf_cal_cosim.sv
	mkdir -p build
	iverilog -g2012 -Wall -Wno-timescale -o $@ rtl/lpf_cal.sv tb/lpf_cal_cosim.sv

model: $(MODEL)

$(MODEL): model/lpf_biquad.va
	mkdir -p build
	openvaf $< -o $@

tables:
	$(PYTHON) -m lpf.gmid --out build/tables

layout: build/gds/lpf_bias_core.gds

build/gds/lpf_bias_core.gds: layout/lpf_bias_core.py
	$(PYTHON) layout/lpf_bias_core.py $@

layout-rules: layout
	$(PYTHON) layout/rules.py build/gds/lpf_bias_core.gds

test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl model layout
	signoff run $(CONFIG)
	signoff run signoff/lpf_bias_core.toml

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build

review-r1: rtl layout
	$(PYTHON) -m lpf.review r1

review-r5: rtl layout
	$(PYTHON) -m lpf.review r5

monte-carlo: rtl layout
	$(PYTHON) -m lpf.records monte_carlo -j $(JOBS)

crossings: rtl layout
	$(PYTHON) -m lpf.records crossings -j $(JOBS)

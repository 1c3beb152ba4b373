PYTHON ?= python3
CONFIG := signoff/lpf.toml
COSIM := build/lpf_cal_cosim.vvp
MODEL := build/lpf_biquad.osdi
REQUIREMENTS := build/requirements.stamp
JOBS ?= 8

.PHONY: all requirements rtl model tables layout layout-rules test pytest signoff pending clean review-r1 review-r5 monte-carlo crossings

all: requirements rtl layout
	$(PYTHON) -m lpf.calibrate_tt $(CONFIG)

requirements: $(REQUIREMENTS)

$(REQUIREMENTS): requirements.txt
	mkdir -p build
	PIP_DISABLE_PIP_VERSION_CHECK=1 PIP_ROOT_USER_ACTION=ignore $(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

rtl: $(COSIM)

$(COSIM): rtl/lpf_cal.sv tb/lpf_cal_cosim.sv
	mkdir -p build
	iverilog -g2012 -Wall -Wno-timescale -o $@ rtl/lpf_cal.sv tb/lpf_cal_cosim.sv

model: $(MODEL)

$(MODEL): model/lpf_biquad.va
	mkdir -p build
	openvaf $< -o $@

tables: requirements
	$(PYTHON) -m lpf.gmid --out build/tables

layout: build/gds/lpf_bias_core.gds

build/gds/lpf_bias_core.gds: layout/lpf_bias_core.py | $(REQUIREMENTS)
	$(PYTHON) layout/lpf_bias_core.py $@

layout-rules: layout
	$(PYTHON) layout/rules.py build/gds/lpf_bias_core.gds

test: pytest signoff pending

pytest: requirements
	$(PYTHON) -m pytest -q tests

# The core's configuration runs beside the filter's, each into its own log, and both logs are printed
# once both have ended. Either failing fails the target.
signoff: requirements rtl model layout
	mkdir -p build
	signoff run $(CONFIG) > build/signoff_lpf.log 2>&1 & lpf=$$!; \
	signoff run signoff/lpf_bias_core.toml > build/signoff_lpf_bias_core.log 2>&1 & core=$$!; \
	wait $$lpf; lpf_status=$$?; wait $$core; core_status=$$?; \
	echo "==== signoff run $(CONFIG) (exit $$lpf_status)"; cat build/signoff_lpf.log; \
	echo "==== signoff run signoff/lpf_bias_core.toml (exit $$core_status)"; cat build/signoff_lpf_bias_core.log; \
	test $$lpf_status -eq 0 && test $$core_status -eq 0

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

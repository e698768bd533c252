# TRIM PROCEDURE

TRIM_DIR ?= build/trim
TRIM_VDD ?= 3.3
TRIM_VDDD ?= 1.2
TRIM_SEED ?= 1
TRIM_SPICEINIT_DIR ?= $(or $(SPICE_USERINIT_DIR),$(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice)

.PHONY: trim trim-test

trim:
	$(if $(TRIM_HEADER),,$(error TRIM_HEADER is not set))
	$(if $(TRIM_NETLIST),,$(error TRIM_NETLIST is not set))
	$(if $(TRIM_FIXTURE),,$(error TRIM_FIXTURE is not set))
	@mkdir -p $(TRIM_DIR)
	PDK=ihp-sg13g2 python3 -m lawseg.trim_bench --header $(TRIM_HEADER) --netlist $(TRIM_NETLIST) \
		--fixture $(TRIM_FIXTURE) --dir $(TRIM_DIR) --vdd $(TRIM_VDD) --vddd $(TRIM_VDDD) \
		--seed $(TRIM_SEED) --spiceinit-dir $(TRIM_SPICEINIT_DIR) --report $(TRIM_DIR)/report.txt

trim-test:
	python3 -m pytest -q tests/test_trim.py tests/test_ngspice.py

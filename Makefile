# lawseg: build, benches at typical, tests and sign-off

PYTHON ?= python3
export PDK ?= ihp-sg13g2
KIT := build/kit
CELLS := bg_core bg_opamp bg_startup r0_string tap_string level_shift vddd_detect
NETLIST := build/netlist/cells.spice

TRIM_HEADER ?= $(KIT)/header_tt.spice
TRIM_NETLIST ?= $(NETLIST)
TRIM_FIXTURE ?= benches/trim_fixture.sp
TRIM_SPICEINIT_DIR ?= $(KIT)

.PHONY: all deps build kit kitdata netlist typical test signoff clean

all: deps build typical

include mk/trim.mk
include mk/logic.mk
-include mk/strings.mk

build: kit netlist strings $(LOGIC_RESET_VVP) $(LOGIC_BENCH_VVP) cosim

# PYTHON PACKAGES
# Installed into the interpreter that runs the benches, so a fresh machine needs no set-up of its own.
deps:
	@$(PYTHON) -c "import numpy" 2>/dev/null || $(PYTHON) -m pip install --quiet --disable-pip-version-check numpy
	@$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet --disable-pip-version-check "pytest>=7"

# KIT HEADERS AND DATA
kit:
	$(PYTHON) scripts/kit_header.py --corner tt --out $(KIT)
	$(PYTHON) scripts/kit_header.py --corner slow_cold --out $(KIT)
	$(PYTHON) scripts/kit_header.py --corner fast_hot --out $(KIT)

kitdata: kit
	SPICE_USERINIT_DIR=$(KIT) ngspice -b benches/kit/npn_unit.sp | tee $(KIT)/npn_unit.log | grep -E '^[a-z_0-9]+ *='
	$(PYTHON) scripts/gmid.py --out build/gmid

# WHOLE NETLIST FOR BENCHES RUN OUTSIDE SIGN-OFF
netlist: $(NETLIST)

$(NETLIST): $(foreach cell,$(CELLS),spice/$(cell).spice)
	@mkdir -p $(dir $@)
	cat $^ > $@

# TYPICAL BENCHES AND THEIR TABLE
# Each bench at tt alone, one after the other. The table of each run is under build/signoff.
TYPICAL_BENCHES := logic psrr loop startup startup_offset startup_powerdown startup_vddd system

typical: build
	@mkdir -p build
	@rm -f build/typical.txt
	for bench in $(TYPICAL_BENCHES); do \
	  signoff sim signoff/lawseg.toml $$bench --corner tt --samples 0 | tee -a build/typical.txt || exit 1; \
	done

# TESTS
test: deps build
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory logic cosim-smoke

signoff: build
	signoff run signoff/lawseg.toml

clean:
	rm -rf build

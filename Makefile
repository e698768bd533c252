# lawseg: build, benches at typical, tests and sign-off

PYTHON ?= python3
export PDK ?= ihp-sg13g2
KIT := build/kit
CELLS := bg_core bg_opamp bg_startup r0_string tap_string level_shift
NETLIST := build/netlist/cells.spice

TRIM_HEADER ?= $(KIT)/header_tt.spice
TRIM_NETLIST ?= $(NETLIST)
TRIM_FIXTURE ?= benches/trim_fixture.sp
TRIM_SPICEINIT_DIR ?= $(KIT)

.PHONY: all build kit kitdata netlist typical test signoff clean

all: build typical

build: kit netlist strings logic cosim

include mk/trim.mk
include mk/logic.mk
-include mk/strings.mk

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
typical: build
	signoff sim signoff/lawseg.toml psrr loop startup trim system --corner tt --samples 0 | tee build/typical.txt

# TESTS
test: build
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run signoff/lawseg.toml

clean:
	rm -rf build

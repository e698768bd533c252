# Keep the top Makefile's default goal whatever the include order.
LOGIC_SAVED_GOAL := $(.DEFAULT_GOAL)

LOGIC_ROOT      := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
LOGIC_BUILD     := $(LOGIC_ROOT)/build/logic
LOGIC_RTL       := $(LOGIC_ROOT)/rtl/segment_ctrl.sv
LOGIC_COSIM_RTL := $(LOGIC_ROOT)/rtl/lawseg_cosim.sv
LOGIC_BENCH_VVP := $(LOGIC_BUILD)/tb_segment_ctrl.vvp
LOGIC_RESET_VVP := $(LOGIC_BUILD)/tb_reset.vvp
LOGIC_COSIM_VVP := $(LOGIC_BUILD)/lawseg_cosim.vvp
LOGIC_WALK_RTL  := $(LOGIC_ROOT)/rtl/lawseg_walk.sv
LOGIC_WALK_VVP  := $(LOGIC_BUILD)/lawseg_walk.vvp
LOGIC_SMOKE_DIR := $(LOGIC_BUILD)/smoke

IVERILOG ?= iverilog
VVP      ?= vvp
NGSPICE  ?= ngspice

.PHONY: logic logic-bench cosim cosim-smoke

# ICARUS BENCHES

$(LOGIC_BUILD):
	mkdir -p $@

$(LOGIC_BENCH_VVP): $(LOGIC_RTL) $(LOGIC_ROOT)/tests/logic/tb_segment_ctrl.sv | $(LOGIC_BUILD)
	$(IVERILOG) -g2012 -Wall -s tb_segment_ctrl -o $@ $^

$(LOGIC_RESET_VVP): $(LOGIC_RTL) $(LOGIC_ROOT)/tests/logic/tb_reset.sv | $(LOGIC_BUILD)
	$(IVERILOG) -g2012 -Wall -s tb_reset -o $@ $^

# The benches end with $finish, so the verdict comes from their summary lines.
logic: $(LOGIC_RESET_VVP) $(LOGIC_BENCH_VVP)
	$(VVP) -n $(LOGIC_RESET_VVP) > $(LOGIC_BUILD)/tb_reset.log || { cat $(LOGIC_BUILD)/tb_reset.log; exit 1; }
	@cat $(LOGIC_BUILD)/tb_reset.log
	$(VVP) -n $(LOGIC_BENCH_VVP) > $(LOGIC_BUILD)/tb_segment_ctrl.log || { cat $(LOGIC_BUILD)/tb_segment_ctrl.log; exit 1; }
	@cat $(LOGIC_BUILD)/tb_segment_ctrl.log
	@grep -Eqx '[0-9]+ passed, 0 failed' $(LOGIC_BUILD)/tb_reset.log || { echo "logic: reset test failed"; exit 1; }
	@grep -qx 'reset_test_unknowns = 0' $(LOGIC_BUILD)/tb_reset.log || { echo "logic: reset test saw unknown outputs"; exit 1; }
	@grep -qx 'failures = 0' $(LOGIC_BUILD)/tb_segment_ctrl.log || { echo "logic: bench failures"; exit 1; }
	@grep -qx 'reset_unknowns = 0' $(LOGIC_BUILD)/tb_segment_ctrl.log || { echo "logic: bench saw unknown outputs"; exit 1; }

# Sign-off runs the benches in its own folder.
logic-bench:
	@$(MAKE) -s --no-print-directory logic LOGIC_BUILD=$(or $(SIGNOFF_DIR),$(LOGIC_BUILD))

# D_COSIM DESIGN

$(LOGIC_COSIM_VVP): $(LOGIC_RTL) $(LOGIC_COSIM_RTL) | $(LOGIC_BUILD)
	$(IVERILOG) -g2012 -Wall -s lawseg_cosim -o $@ $^

# The system bench's controller keeps its clock, reset and temperature code inside the cosimulation.
$(LOGIC_WALK_VVP): $(LOGIC_RTL) $(LOGIC_COSIM_RTL) $(LOGIC_WALK_RTL) | $(LOGIC_BUILD)
	$(IVERILOG) -g2012 -Wall -s lawseg_walk -o $@ $^

cosim: $(LOGIC_COSIM_VVP) $(LOGIC_WALK_VVP)

cosim-smoke: $(LOGIC_COSIM_VVP)
	mkdir -p $(LOGIC_SMOKE_DIR)
	cp $(LOGIC_ROOT)/tests/cases/logic/smoke_table.hex $(LOGIC_SMOKE_DIR)/table.hex
	cd $(LOGIC_SMOKE_DIR) && $(NGSPICE) -b $(LOGIC_ROOT)/tests/logic/cosim_smoke.sp > smoke.log 2>&1 || { cat smoke.log; exit 1; }
	@grep -E '^[a-z0-9_]+ = ' $(LOGIC_SMOKE_DIR)/smoke.log
	@while read -r line; do \
	  grep -qxF "$$line" $(LOGIC_SMOKE_DIR)/smoke.log || { echo "cosim-smoke: expected '$$line'"; exit 1; }; \
	done < $(LOGIC_ROOT)/tests/cases/logic/smoke_expected.txt

.DEFAULT_GOAL := $(LOGIC_SAVED_GOAL)

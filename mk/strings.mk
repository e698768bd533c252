# Keep the top Makefile's default goal whatever the include order.
STRINGS_SAVED_GOAL := $(.DEFAULT_GOAL)

STRINGS_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
BLOCKS_DIR   ?= $(STRINGS_ROOT)/build/blocks
BLOCKS_KIT   ?= $(STRINGS_ROOT)/build/kit
BLOCKS_BENCH := $(STRINGS_ROOT)/benches/blocks
PYTHON       ?= python3
NGSPICE      ?= ngspice

# CORNERS
# res_bcs and res_wcs move only the resistors, at 27 C with typical transistors.
STRING_CORNERS := tt res_bcs res_wcs slow_cold fast_hot
SHIFT_CORNERS  := tt slow_cold fast_hot
MISMATCH_SEEDS := 1 2 3 4 5 6 7 8
MISMATCH_RUNS  := $(foreach corner,$(SHIFT_CORNERS),$(foreach seed,$(MISMATCH_SEEDS),$(corner)_mm$(seed)))

BLOCK_RESULTS := \
	$(foreach corner,$(STRING_CORNERS),$(BLOCKS_DIR)/$(corner)/r0_string_dc.txt $(BLOCKS_DIR)/$(corner)/tap_string_dc.txt) \
	$(foreach corner,$(SHIFT_CORNERS),$(BLOCKS_DIR)/$(corner)/level_shift_tran.txt) \
	$(foreach corner,$(SHIFT_CORNERS) $(MISMATCH_RUNS),$(BLOCKS_DIR)/$(corner)/level_shift_default.txt) \
	$(BLOCKS_DIR)/tt/tap_string_code_change.txt

.PHONY: strings blocks

# GENERATED STRINGS
strings:
	$(PYTHON) $(STRINGS_ROOT)/scripts/gen_strings.py --out $(STRINGS_ROOT)/spice

# BLOCK BENCHES
blocks: $(BLOCK_RESULTS)
	@for result in $^; do \
	  run=$${result#$(BLOCKS_DIR)/}; \
	  sed "s|^|$${run%.txt}: |" $$result; \
	done | tee $(BLOCKS_DIR)/summary.txt

$(BLOCKS_KIT)/header_%.spice:
	$(PYTHON) $(STRINGS_ROOT)/scripts/kit_header.py --corner $* --out $(BLOCKS_KIT)

# A corner folder holds the model header that the decks include and the start-up file.
# Mismatch runs take the kit's mismatch sections and a fixed seed.
$(BLOCKS_DIR)/%/header.spice: $(BLOCKS_KIT)/header_tt.spice $(BLOCKS_KIT)/header_slow_cold.spice $(BLOCKS_KIT)/header_fast_hot.spice
	@mkdir -p $(dir $@)
	@corner=$*; seed=; \
	case $$corner in *_mm*) seed=$${corner##*_mm}; corner=$${corner%_mm*};; esac; \
	case $$corner in \
	  res_bcs) sed 's/ res_typ$$/ res_bcs/' $(BLOCKS_KIT)/header_tt.spice > $@.tmp;; \
	  res_wcs) sed 's/ res_typ$$/ res_wcs/' $(BLOCKS_KIT)/header_tt.spice > $@.tmp;; \
	  tt|slow_cold|fast_hot) cp $(BLOCKS_KIT)/header_$$corner.spice $@.tmp;; \
	  *) echo "blocks: unknown corner $*"; exit 1;; \
	esac; \
	if [ -n "$$seed" ]; then \
	  sed -i 's/\(cornerMOS[hl]v\.lib mos_[a-z]*\)$$/\1_mismatch/' $@.tmp; \
	  [ $$(grep -c '_mismatch$$' $@.tmp) -eq 2 ] || { echo "blocks: no mismatch sections in $@"; exit 1; }; \
	  echo ".options seed=$$seed" >> $@.tmp; \
	fi; \
	mv $@.tmp $@
	cp $(BLOCKS_KIT)/.spiceinit $(dir $@).spiceinit

# The corner and the deck are the folder and the name of the result.
.SECONDEXPANSION:

# Every run must end cleanly and print its figures. A failed convergence aid or a
# measure that found nothing fails the run.
$(BLOCKS_DIR)/%.txt: $(BLOCKS_DIR)/$$(*D)/header.spice $(BLOCKS_BENCH)/$$(*F).sp
	cd $(dir $@) && SPICE_USERINIT_DIR=. $(NGSPICE) -b $(BLOCKS_BENCH)/$(*F).sp > $(*F).log 2>&1 \
	  || { tail -20 $(dir $@)$(*F).log; echo "blocks: $(*F) at $(*D) crashed"; exit 1; }
	@if grep -v '^OSDI' $(dir $@)$(*F).log | grep -Eiq 'error|stepping failed|transient op|timestep too small|no such'; then \
	  grep -v '^OSDI' $(dir $@)$(*F).log | grep -Ei 'error|stepping failed|transient op|timestep too small|no such' | head -5; \
	  echo "blocks: $(*F) at $(*D) failed"; exit 1; fi
	@grep -E '^[a-z0-9_]+ = [-+0-9.eE]+$$' $(dir $@)$(*F).log > $@.tmp || { echo "blocks: $(*F) at $(*D) printed no figures"; exit 1; }
	@grep 'Total analysis time' $(dir $@)$(*F).log | awk '{ print "analysis_cpu_s_" NR " = " $$NF }' >> $@.tmp
	@mv $@.tmp $@


.DEFAULT_GOAL := $(STRINGS_SAVED_GOAL)

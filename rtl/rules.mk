# PHASE GENERATOR
PHASEGEN_BUILD := build/phasegen
PHASEGEN_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
PHASEGEN_LIBERTY := $(PHASEGEN_CELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
PHASEGEN_SPICE := $(PHASEGEN_CELLS)/spice/sg13g2_stdcell.spice

.PHONY: phasegen
phasegen: $(PHASEGEN_BUILD)/phasegen.sp $(PHASEGEN_BUILD)/finished.nodeset

# Yosys' abc hangs with a long TMPDIR.
$(PHASEGEN_BUILD)/phasegen.json: rtl/phasegen.sv rtl/synth.tcl
	mkdir -p $(PHASEGEN_BUILD)
	PHASEGEN_BUILD=$(PHASEGEN_BUILD) TMPDIR=/tmp yosys -q -l $(PHASEGEN_BUILD)/synth.log -c rtl/synth.tcl

$(PHASEGEN_BUILD)/phasegen.sp $(PHASEGEN_BUILD)/finished.nodeset &: $(PHASEGEN_BUILD)/phasegen.json rtl/export_spice.py
	python3 rtl/export_spice.py $< \
	  --liberty $(PHASEGEN_LIBERTY) --kit-spice $(PHASEGEN_SPICE) \
	  --spice $(PHASEGEN_BUILD)/phasegen.sp --nodeset $(PHASEGEN_BUILD)/finished.nodeset

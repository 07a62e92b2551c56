# ============================================================================
# layout.mk   the drawn unit array: GDS, checks, unit map, picture
# ============================================================================

PDK_ROOT       ?= /opt/pdk
PYTHON         ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
MAGIC          ?= magic

LAYOUT_BUILD := build/layout
LAYOUT_GDS   := $(LAYOUT_BUILD)/cdac_array.gds
LAYOUT_PLACE := $(LAYOUT_BUILD)/cdac_array.place
LAYOUT_LOG   := $(LAYOUT_BUILD)/magic.log
LAYOUT_PNG   := $(LAYOUT_BUILD)/cdac_array.png
MAGIC_RC     := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-gds

# Magic ends a script at an error and still exits with 0, so the old outputs
# go first and the new ones must exist.
layout-gds:
	mkdir -p $(LAYOUT_BUILD)
	rm -f $(LAYOUT_GDS) $(LAYOUT_PLACE)
	$(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) layout/cdac_array.tcl </dev/null >$(LAYOUT_LOG) 2>&1 \
	  || { cat $(LAYOUT_LOG); exit 1; }
	@test -s $(LAYOUT_GDS) && test -s $(LAYOUT_PLACE) \
	  || { cat $(LAYOUT_LOG); echo "layout: Magic wrote no $(LAYOUT_GDS)"; exit 1; }

# The design run writes under build/layout/signoff, so that it leaves the
# last whole sign-off's record in build/signoff/cdac_array as it was.
layout: layout-gds
	signoff run signoff/cdac_array.toml --only drc,lvs,pex --out $(LAYOUT_BUILD)/signoff
	$(PYTHON) layout/gradient_inl.py $(LAYOUT_PLACE)
	$(KLAYOUT_PYTHON) layout/cdac_array_png.py $(LAYOUT_GDS) $(LAYOUT_PNG)

# signoff/cdac_array.toml reads the GDS.
signoff: layout-gds

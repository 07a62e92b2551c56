# ============================================================================
# plots.mk   the datasheet's plots and layout picture
# ============================================================================

.PHONY: datasheet-plots

# ---- datasheet plots -------------------------------------------------------
# From the last whole signoff run. DATASHEET_SPEC may name other spec folders
# (signoff sim runs'), one or more, and DATASHEET_RUN then says which runs.
DATASHEET_SPEC ?= build/signoff/bankcapsar/spec
DATASHEET_RUN  ?= signoff run $(CONFIG)

datasheet-plots: layout-gds
	$(PYTHON) doc/plots/datasheet_plots.py $(DATASHEET_SPEC) --run "$(DATASHEET_RUN)" \
	  --codes-png doc/datasheet_codes.png --current-png doc/datasheet_current.png \
	  --dnl-png doc/linearity_dnl_inl.png --spectrum-png doc/linearity_spectrum.png
	$(KLAYOUT_PYTHON) layout/cdac_array_png.py $(LAYOUT_GDS) doc/cdac_array.png

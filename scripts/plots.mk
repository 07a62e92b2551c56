# ============================================================================
# plots.mk   model linearity and datasheet plots
# ============================================================================

# ---- model linearity -------------------------------------------------------
# The model rows are set at the slow corner, so make linearity runs there
# and at -40 C unless CORNER or TEMP is given.
LINEARITY_CORNER := $(if $(filter command line environment,$(origin CORNER)),$(CORNER),ss)
LINEARITY_TEMP   := $(or $(TEMP_C),-40)
LINEARITY_SIM    := build/signoff/bankcapsar.sim.model
LINEARITY_BUILD  := build/linearity
LINEARITY_TITLE  := model at $(LINEARITY_CORNER), $(LINEARITY_TEMP) C, nominal devices

# ramp: 256 hits a code over -6 to 1030 LSB (R9); sine: 46.997 kHz, coherent
RAMP_CODES  := 262144
SINE_CODES  := 4096
SINE_CYCLES := 385
RATE_KSPS   := 500

ifneq ($(filter linearity,$(MAKECMDGOALS)),)
  LINEARITY_MSG := $(shell $(PYTHON) scripts/args.py 'CORNER=$(LINEARITY_CORNER)' 'TEMP=$(LINEARITY_TEMP)')
  ifneq ($(LINEARITY_MSG),)
    $(error $(LINEARITY_MSG))
  endif
endif

.PHONY: linearity datasheet-plots

# signoff sim empties its --out folder first, so the one run folder that
# holds codes_ramp.txt is this run's.
linearity: build layout-gds
	signoff sim $(CONFIG) model --corner $(LINEARITY_CORNER) --at temp=$(LINEARITY_TEMP) \
	  --samples 0 --out $(LINEARITY_SIM)
	@set -e; \
	found=$$(find $(LINEARITY_SIM)/spec/model -name codes_ramp.txt); \
	if [ $$(printf '%s' "$$found" | grep -c .) -ne 1 ]; then \
	  echo "linearity: expected one codes_ramp.txt under $(LINEARITY_SIM)/spec/model, found: $${found:-none}"; \
	  exit 1; \
	fi; \
	run=$$(dirname $$found); \
	mkdir -p $(LINEARITY_BUILD); \
	echo "linearity: codes of $$run"; \
	$(PYTHON) scripts/linearity.py density $$run/codes_ramp.txt --expect $(RAMP_CODES) \
	  --table $(LINEARITY_BUILD)/density.csv; \
	$(PYTHON) scripts/linearity.py sine $$run/codes_sine.txt --expect $(SINE_CODES) \
	  --cycles $(SINE_CYCLES) --table $(LINEARITY_BUILD)/spectrum.csv; \
	$(PYTHON) scripts/linearity_plots.py $(LINEARITY_BUILD)/density.csv $(LINEARITY_BUILD)/spectrum.csv \
	  --cycles $(SINE_CYCLES) --points $(SINE_CODES) --rate-ksps $(RATE_KSPS) \
	  --title "$(LINEARITY_TITLE)" \
	  --density-png $(LINEARITY_BUILD)/linearity_dnl_inl.png \
	  --spectrum-png $(LINEARITY_BUILD)/linearity_spectrum.png

# ---- datasheet plots -------------------------------------------------------
# From the last whole signoff run. DATASHEET_SPEC may name other spec folders
# (signoff sim runs'), one or more, and DATASHEET_RUN then says which runs.
DATASHEET_SPEC ?= build/signoff/bankcapsar/spec
DATASHEET_RUN  ?= signoff run $(CONFIG)

datasheet-plots: layout-gds
	$(PYTHON) scripts/datasheet_plots.py $(DATASHEET_SPEC) --run "$(DATASHEET_RUN)" \
	  --codes-png doc/datasheet_codes.png --current-png doc/datasheet_current.png \
	  --dnl-png doc/linearity_dnl_inl.png --spectrum-png doc/linearity_spectrum.png
	$(KLAYOUT_PYTHON) layout/cdac_array_png.py $(LAYOUT_GDS) doc/cdac_array.png

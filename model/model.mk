# ============================================================================
# model.mk   the converter model: its build and linearity run
# ============================================================================

VERILATOR ?= verilator

MODEL_BUILD := build/model
MODEL_SRC   := model/adc_core.sv model/bankcapsar_model.sv model/model_tb.sv

.PHONY: model

model: $(MODEL_BUILD)/model_tb

# One binary for every model run; the benches only run it.
$(MODEL_BUILD)/model_tb: $(MODEL_SRC) $(RTL_SRC) model/model.mk
	@mkdir -p $(@D)
	$(VERILATOR) --binary --timing -O3 --top-module model_tb \
	  -Mdir $(MODEL_BUILD)/obj -o ../model_tb $(RTL_SRC) $(MODEL_SRC) >$(MODEL_BUILD)/build.log 2>&1 \
	  || { cat $(MODEL_BUILD)/build.log; exit 1; }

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
  LINEARITY_MSG := $(shell $(PYTHON) benches/args.py 'CORNER=$(LINEARITY_CORNER)' 'TEMP=$(LINEARITY_TEMP)')
  ifneq ($(LINEARITY_MSG),)
    $(error $(LINEARITY_MSG))
  endif
endif

.PHONY: linearity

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
	$(PYTHON) model/linearity.py density $$run/codes_ramp.txt --expect $(RAMP_CODES) \
	  --table $(LINEARITY_BUILD)/density.csv; \
	$(PYTHON) model/linearity.py sine $$run/codes_sine.txt --expect $(SINE_CODES) \
	  --cycles $(SINE_CYCLES) --table $(LINEARITY_BUILD)/spectrum.csv; \
	$(PYTHON) model/linearity_plots.py $(LINEARITY_BUILD)/density.csv $(LINEARITY_BUILD)/spectrum.csv \
	  --cycles $(SINE_CYCLES) --points $(SINE_CODES) --rate-ksps $(RATE_KSPS) \
	  --title "$(LINEARITY_TITLE)" \
	  --density-png $(LINEARITY_BUILD)/linearity_dnl_inl.png \
	  --spectrum-png $(LINEARITY_BUILD)/linearity_spectrum.png

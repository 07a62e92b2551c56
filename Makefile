# ============================================================================
# Makefile   build, one-off runs and the whole test of bankcapsar
# ============================================================================
SHELL  := /bin/bash
PYTHON ?= python3
CONFIG := signoff/bankcapsar.toml
CORNER ?= tt
VIN    ?= 0.559570
CODE   ?= 512

# ---- temperature -----------------------------------------------------------
# TEMP is read from the command line only, and never reaches a tool: make
# exports command-line variables to its recipes and sub-makes, and Icarus and
# Python take TEMP from the environment as their temporary folder.
TEMP_C        := $(if $(filter command line,$(origin TEMP)),$(TEMP))
MAKEOVERRIDES := $(filter-out TEMP=%,$(MAKEOVERRIDES))
unexport TEMP

include rtl/rtl.mk
include layout/layout.mk
include crossings/crossings.mk
include model/model.mk
include benches/logic/logic.mk
include doc/plots/plots.mk

.PHONY: all build convert testmode pytest signoff test clean
all: build
build: logic model

# ---- argument checks -------------------------------------------------------
# A wrong VIN, CODE, CORNER or TEMP stops make at once with one line.
ifneq ($(filter convert,$(MAKECMDGOALS)),)
  ARGS_MSG := $(shell $(PYTHON) benches/args.py 'VIN=$(VIN)' 'CORNER=$(CORNER)' 'TEMP=$(TEMP_C)')
endif
ifneq ($(filter testmode,$(MAKECMDGOALS)),)
  ARGS_MSG := $(shell $(PYTHON) benches/args.py 'CODE=$(CODE)' 'CORNER=$(CORNER)' 'TEMP=$(TEMP_C)')
endif
ifneq ($(ARGS_MSG),)
  $(error $(ARGS_MSG))
endif

# ---- design runs -----------------------------------------------------------
# Both simulate the extracted array, so they draw it first.
convert: build layout-gds
	signoff sim $(CONFIG) convert --corner $(CORNER) --at vin=$(VIN) $(if $(TEMP_C),--at temp=$(TEMP_C))

testmode: build layout-gds
	signoff sim $(CONFIG) testmode --corner $(CORNER) --at code=$(CODE) --samples 0 $(if $(TEMP_C),--at temp=$(TEMP_C))

# ---- tests and sign-off ----------------------------------------------------
pytest:
	$(PYTHON) -m unittest discover -s tests -v

# every configuration in signoff/; the last line of each log is its verdict
signoff: build
	@set -o pipefail; for c in signoff/*.toml; do \
	  case $$c in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$c"; \
	  signoff run $$c 2>&1 | tee build/signoff-$$(basename $$c .toml).log || exit 1; \
	done

test: build pytest signoff

clean:
	rm -rf build

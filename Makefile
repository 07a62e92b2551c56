# bankcapsar: build, one-off runs and the whole test.
#
#   make                                       build the logic for d_cosim and its sky130_fd_sc_hd netlist
#   make convert VIN=0.6 CORNER=ss TEMP=-40    one transistor-level conversion; prints the code
#   make testmode CODE=512 CORNER=ff           forced code, stepped input; prints the flip point
#   make pytest                                the Python tests
#   make test                                  everything CI runs
#
# Runs go through the project's sign-off command, `signoff`, whose last line
# is its verdict; `signoff sim` (convert, testmode) is a design run, not a
# sign-off.

SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/bankcapsar.toml
CORNER ?= tt
VIN ?= 0.559570
CODE ?= 512
TEMP ?=

include rtl/rtl.mk

.PHONY: all build convert testmode pytest signoff test clean
all: build
build: logic

# A wrong VIN, CODE, CORNER or TEMP stops make at once with one line.
ifneq ($(filter convert,$(MAKECMDGOALS)),)
  ARGS_MSG := $(shell $(PYTHON) scripts/args.py 'VIN=$(VIN)' 'CORNER=$(CORNER)' 'TEMP=$(TEMP)')
endif
ifneq ($(filter testmode,$(MAKECMDGOALS)),)
  ARGS_MSG := $(shell $(PYTHON) scripts/args.py 'CODE=$(CODE)' 'CORNER=$(CORNER)' 'TEMP=$(TEMP)')
endif
ifneq ($(ARGS_MSG),)
  $(error $(ARGS_MSG))
endif

convert: build
	signoff sim $(CONFIG) convert --corner $(CORNER) --at vin=$(VIN) $(if $(TEMP),--at temp=$(TEMP))

testmode: build
	signoff sim $(CONFIG) testmode --corner $(CORNER) --at code=$(CODE) --samples 0 $(if $(TEMP),--at temp=$(TEMP))

pytest:
	$(PYTHON) -m unittest discover -s tests -v

# signoff run, whole, on each configuration in signoff/; the verdict is the
# last line of each run's log.
signoff: build
	@set -o pipefail; for c in signoff/*.toml; do \
	  case $$c in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$c"; \
	  signoff run $$c 2>&1 | tee build/signoff-$$(basename $$c .toml).log || exit 1; \
	done

test: build pytest signoff

clean:
	rm -rf build

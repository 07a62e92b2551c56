# ============================================================================
# crossings.mk   block benches at the crossings, into doc/crossings.md
# ============================================================================
CROSSINGS_CONFIG := crossings/bankcapsar-crossings.toml
CROSSINGS_LOG    := build/crossings.log

.PHONY: crossings

# signoff run exits non-zero when a crossing misses a row; the table is
# written all the same, and make then stops with signoff's status.
crossings: build layout-gds
	@set -o pipefail; status=0; \
	signoff run $(CROSSINGS_CONFIG) 2>&1 | tee $(CROSSINGS_LOG) || status=$$?; \
	$(PYTHON) crossings/crossings_table.py $(CROSSINGS_CONFIG) $(CROSSINGS_LOG) \
	  "signoff run $(CROSSINGS_CONFIG)" doc/crossings.md || exit 1; \
	exit $$status

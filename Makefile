PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim test pytest signoff decks tables

# MAIN BENCH
sim:
	signoff sim signoff/prescaler.toml div24 --corner tt

# TESTS
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
	    start=$$(date +%s); \
	    signoff run $$config; status=$$?; \
	    echo "signoff run $$config took $$(( $$(date +%s) - start )) s"; \
	    [ $$status -eq 0 ] || exit $$status; \
	done

# GENERATED FILES
decks:
	$(PYTHON) benches/make_decks.py

tables:
	$(PYTHON) tools/devtables.py

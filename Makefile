# NUKLO build and checks

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt

.PHONY: setup conversion bench test signoff check clean

setup:
	bash .ci/setup

# Run the conversion bench at one corner and print its figures
conversion:
	signoff sim signoff/nuklo.toml conversion --corner $(CORNER)

# Run any bench at one corner: make bench BENCH=leakage CORNER=ss_hot
bench:
	signoff sim signoff/nuklo.toml $(BENCH) --corner $(CORNER)

test:
	$(PYTHON) -m pytest -v tests

# Run every configuration whole, then print the open items
signoff:
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done
	@echo "open items (signoff/pending):"
	@cat signoff/pending

check: test signoff

clean:
	rm -rf build

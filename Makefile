# NUKLO build and checks

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt

.PHONY: setup conversion bench test signoff check clean

# Install the Python packages that the measurement code and tests import
setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# Run the conversion bench at one corner and print its figures
conversion: setup
	signoff sim signoff/nuklo.toml conversion --corner $(CORNER)

# Run any bench at one corner: make bench BENCH=leakage CORNER=ss_hot
bench: setup
	signoff sim signoff/nuklo.toml $(BENCH) --corner $(CORNER)

test: setup
	$(PYTHON) -m pytest -v tests

signoff: setup
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

check: test signoff

clean:
	rm -rf build

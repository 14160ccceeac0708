# NUKLO build and checks

PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt

.PHONY: setup conversion bench test gds layout signoff check clean iip2-terms crossings blocker \
	trim-rtl trim-flow datasheet trim-study trim-run coupling leakage-probe model-coupling symmetry \
	model-iip2-seeds

setup:
	bash .ci/setup

# Run the conversion bench at one corner and print its figures
conversion: layout
	signoff sim signoff/nuklo.toml conversion --corner $(CORNER)

# Run any bench at one corner: make bench BENCH=leakage CORNER=ss_hot
bench: layout
	signoff sim signoff/nuklo.toml $(BENCH) --corner $(CORNER)

# Design studies in studies/, outside CI, recorded in doc/notes
iip2-terms:
	$(PYTHON) studies/iip2_terms.py $(RUN)

# Seeds with every group frozen but the model's dominant one, against the
# model's spread: make model-iip2-seeds TOP=nuklo_divlo (GROUP=comp_bottom)
IIP2_BENCH = $(if $(filter nuklo_divlo,$(TOP)),model_iip2_divlo,model_iip2)
model-iip2-seeds: layout
	signoff sim signoff/nuklo.toml $(IIP2_BENCH) --corner tt --samples 0
	$(PYTHON) studies/model_iip2_seeds.py build/signoff/nuklo.sim.$(IIP2_BENCH)/spec/$(IIP2_BENCH)/tt \
		$(if $(GROUP),--group $(GROUP)) --jobs 2

crossings: layout
	$(PYTHON) studies/crossings.py

# Long records of the model with blockers, from a model run at one corner
blocker: layout
	signoff sim signoff/nuklo.toml model --corner $(CORNER)
	$(PYTHON) -m nuklo.blocker build/signoff/nuklo.sim.model/spec/model/$(CORNER)/model.json

# Sweep the estimated coupling of LOP and LON to the RF nets in the
# divide-by-two variant at tt: the near-far difference, the P/N skew, and the
# case of 5 fF near and 1 fF far (build/signoff/coupling_*)
coupling: layout
	signoff sim signoff/nuklo.toml leakage_divlo --corner tt --samples 0 \
		--at c_near=0.8e-15,1.3e-15,1.8e-15,2.3e-15,3.3e-15 --out build/signoff/coupling_near
	signoff sim signoff/nuklo.toml leakage_divlo --corner tt --samples 0 \
		--at c_skew=1e-15,2e-15,4e-15,8e-15 --out build/signoff/coupling_skew
	signoff sim signoff/nuklo.toml leakage_divlo --corner tt --samples 0 \
		--at c_near=5e-15 --at c_far=1e-15 --out build/signoff/coupling_case

# Evaluate the same sweep from the model's terms of one model_divlo run:
# make model-coupling RUN=build/signoff/nuklo.sim.model_divlo/spec/model_divlo/tt/model.json
model-coupling:
	$(PYTHON) studies/model_coupling.py $(RUN) --at c_near=0.8e-15,1.3e-15,1.8e-15,2.3e-15,3.3e-15
	$(PYTHON) studies/model_coupling.py $(RUN) --at c_skew=1e-15,2e-15,4e-15,8e-15
	$(PYTHON) studies/model_coupling.py $(RUN) --at c_near=5e-15 --at c_far=1e-15

# Run the trim logic's testbenches in Icarus (build/trim_rtl)
trim-rtl:
	$(PYTHON) benches/trim_rtl.py

# Take the trim logic through the stock OpenROAD flow (build/trim_flow)
trim-flow:
	bash flow/run_flow.sh

# Write the datasheet's table and plots from a sign-off run, outside CI:
# make datasheet RUN=build/signoff/nuklo
datasheet:
	$(PYTHON) doc/make_datasheet.py $(RUN)

# Search the trim code for one seed and run the whole circuit before and after:
# make trim-run SEED=4, or TOP=nuklo_divlo for the divide-by-two variant
TOP ?= nuklo
TOP_BENCH := $(if $(filter nuklo_divlo,$(TOP)),conversion_divlo,conversion)
trim-run: layout
	signoff sim signoff/nuklo.toml $(TOP_BENCH) --corner tt --samples 0
	$(PYTHON) studies/trim_run.py build/signoff/nuklo.sim.$(TOP_BENCH)/spec/$(TOP_BENCH)/tt \
		--seed $(or $(SEED),4) --top $(TOP)

# Print IM2 against trim code on the extracted core at tt: make trim-study SEED=4
# Leave SEED empty for the circuit without mismatch. CODES picks the codes.
trim-study: layout
	signoff sim signoff/nuklo.toml $(TOP_BENCH) --corner tt --samples 0
	$(PYTHON) studies/trim_study.py build/signoff/nuklo.sim.$(TOP_BENCH)/spec/$(TOP_BENCH)/tt \
		$(if $(SEED),--seed $(SEED)) $(if $(CODES),--codes $(CODES)) --top $(TOP)

# Rerun the leakage bench nominal with SP and SN recorded, beside the model:
# make leakage-probe CORNER=ss_hot TOP=nuklo_divlo
LEAKAGE_BENCH := $(if $(filter nuklo_divlo,$(TOP)),leakage_divlo,leakage)
leakage-probe: layout
	signoff sim signoff/nuklo.toml $(LEAKAGE_BENCH) --corner $(CORNER) --samples 0 \
		--out build/signoff/probe_$(LEAKAGE_BENCH)
	$(PYTHON) studies/leakage_probe.py build/signoff/probe_$(LEAKAGE_BENCH)/spec/$(LEAKAGE_BENCH)/$(CORNER)

test:
	$(PYTHON) -m pytest -v tests

# Draw the mixer block into build/layout (Magic's device generators and KLayout)
gds:
	$(LAYOUT_PYTHON) layout/nuklo_mixer.py

# Extract the drawn block and merge its parallel fingers for the benches
layout: gds
	signoff extract layout/nuklo_mixer.base.toml nuklo_mixer
	$(PYTHON) layout/merge_fingers.py build/extracted/nuklo_mixer.spice build/extracted/nuklo_mixer_merged.spice

# Run every configuration, even after one fails, then print the open items
signoff: layout
	@status=0; \
	for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || status=1; \
	done; \
	echo "open items (signoff/pending):"; \
	cat signoff/pending; \
	exit $$status

# Print the symmetry table of the extracted block (doc/notes/symmetry.md)
symmetry: layout
	$(PYTHON) -m nuklo.symmetry

check: test signoff

clean:
	rm -rf build

# dotgen build and test

# One thread per ngspice run
export OMP_NUM_THREADS := 1

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/dotgen.toml
STAGE := $(PYTHON) -m dotgen.stage

# Every drawn cell into build/, then its extraction and that of the kit
# cells that the benches set beside it
KIT_CELLS := sg13g2_dfrbp_1 sg13g2_buf_2
BUILD := $(PYTHON) -m dotgen build && $(SIGNOFF) extract $(CONFIG) && $(SIGNOFF) extract $(CONFIG) $(KIT_CELLS)

# Liberty of every drawn cell at both corners from the extracted netlists,
# then the Verilog models whose specify blocks read the typical Liberty
CHARACTERISE := $(PYTHON) -m dotgen.characterise && $(PYTHON) -m dotgen verilog

# Decks of the study benches for every drawn cell, which signoff runs; the
# capture deck takes the CLK low pulse width from the Liberty
STUDY := $(PYTHON) -m dotgen.study decks

# Test folder stage, skipped only when the folder has no test files
define pytest_stage
if find $(2) -name 'test_*.py' 2>/dev/null | grep -q .; then \
  $(STAGE) $(1) -- $(PYTHON) -m pytest -q --durations=5 $(2); \
else \
  echo "stage $(1): no test files in $(2), skipped"; \
fi
endef

.PHONY: all cell views datasheets targets test clean

all:
	$(BUILD)
	$(CHARACTERISE)
	$(STUDY)

cell:
	@test -n "$(CELL)" || { echo "make cell: give the cell as CELL=NAME" >&2; exit 2; }
	$(PYTHON) -m dotgen build --cell $(CELL)

views:
	$(PYTHON) -m dotgen views

# One page a drawn cell from the committed Liberty and the last signoff run
datasheets:
	$(PYTHON) -m dotgen datasheets

# The targets of dotgen_ncdff_1 against sg13g2_dfrbp_1, at both corners. A
# missed target is on the pending list; a run that fails stops the target.
targets:
	mkdir -p build/targets
	for corner in typ slow; do \
	  $(PYTHON) -m dotgen.targets build/extracted/dotgen_ncdff_1.spice --corner $$corner \
	    --folder build/targets/$$corner > build/targets/$$corner.txt; code=$$?; \
	  cat build/targets/$$corner.txt; \
	  if [ $$code -gt 1 ]; then exit $$code; fi; \
	done

# Every stage runs, and any failure fails the target
test:
	@failed=""; \
	$(call pytest_stage,unit,tests/unit) || failed="$$failed unit"; \
	$(STAGE) build -- sh -c '$(BUILD)' || failed="$$failed build"; \
	$(STAGE) characterise -- sh -c '$(CHARACTERISE) && $(STUDY)' || failed="$$failed characterise"; \
	$(call pytest_stage,build-tests,tests/build) || failed="$$failed build-tests"; \
	$(STAGE) signoff -- $(SIGNOFF) run $(CONFIG) || failed="$$failed signoff"; \
	$(call pytest_stage,study-checks,tests/study) || failed="$$failed study-checks"; \
	echo; \
	echo "Open items (signoff/pending)"; \
	if [ -s signoff/pending ]; then cat signoff/pending; else echo "none"; fi; \
	echo; \
	echo "cores: $$(env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)"; \
	if [ -n "$$failed" ]; then echo "make test: failed stages:$$failed"; exit 1; fi; \
	echo "make test: every stage passed"

clean:
	rm -rf build

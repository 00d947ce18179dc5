# dotgen build and test

# One thread per ngspice run
export OMP_NUM_THREADS := 1

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/dotgen.toml
STAGE := $(PYTHON) -m dotgen.stage

# Cores of this machine, as CI gets them (nproc alone reads OMP_NUM_THREADS)
CORES := $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)

# Hash of the committed views, then every drawn cell into build/ and its
# extraction
BUILD := $(PYTHON) -m dotgen.snapshot && $(PYTHON) -m dotgen build && $(SIGNOFF) extract $(CONFIG)

# Liberty of every drawn cell at both corners from the extracted netlists,
# then the Verilog models whose specify blocks read the typical Liberty
CHARACTERISE := $(PYTHON) -m dotgen.characterise && $(PYTHON) -m dotgen verilog

# The cells that the study benches run, which signoff's commands read: every
# drawn cell here, the one patched cell after `make cell`
STUDY := $(PYTHON) -m dotgen.study cells

# Test folder stage, a worker a core; a folder without test files fails the
# stage. Tests that share a module's runs keep to one worker by their group
define pytest_stage
if find $(2) -name 'test_*.py' 2>/dev/null | grep -q .; then \
  $(STAGE) $(1) -- $(PYTHON) -m pytest -q -n $(CORES) --dist loadgroup --durations=10 $(2); \
else \
  echo "stage $(1): no test files in $(2)" >&2; false; \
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
	$(PYTHON) -m dotgen.study cells $(CELL)

views:
	$(PYTHON) -m dotgen views

# One page a drawn cell from the committed Liberty and the last signoff run
datasheets:
	$(PYTHON) -m dotgen datasheets

# The targets of dotgen_ncdff_1 against sg13g2_dfrbp_1 at both corners, from
# the benches of the last signoff run. A missed target is on the pending
# list; a figure that cannot be read stops the target.
targets:
	mkdir -p build/targets
	for corner in typ slow; do \
	  $(PYTHON) -m dotgen.targets --corner $$corner > build/targets/$$corner.txt; code=$$?; \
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
	echo "cores: $(CORES)"; \
	if [ -n "$$failed" ]; then echo "make test: failed stages:$$failed"; exit 1; fi; \
	echo "make test: every stage passed"

clean:
	rm -rf build

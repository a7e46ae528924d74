# Palsub
PYTHON ?= python3
VENV ?= .venv
PY := $(VENV)/bin/python
CONFIG ?= configs/lpflow.toml

# The release and the CI sample build into their own folders, so that neither reads the other's files
RELEASE ?= build/release
BUILD ?= build
STEPS := $(BUILD)/reports/ci-steps.txt

# The package runs from the work tree, never from an installed copy, so a fault planted in a copy of
# the project is the code that runs there
export PYTHONPATH := $(CURDIR)
export OMP_NUM_THREADS := 1
export TMPDIR ?= /tmp

.PHONY: setup run library signoff test timed ci-build pytest signoff-ci sigma-check constraint-between timing-report \
	bench clean

setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check $$($(PYTHON) tools/requirements.py pyproject.toml)
	touch $@

run: setup
	$(PY) -m palsub run $(CONFIG) --build $(RELEASE)

library: run

signoff:
	signoff run signoff/palsub.toml

test: setup
	rm -rf $(BUILD)/runs $(BUILD)/reports $(BUILD)/nominal $(BUILD)/junction $(BUILD)/samples $(BUILD)/fit \
		$(BUILD)/lib $(BUILD)/provenance.json
	@mkdir -p $(BUILD)/reports && : > $(STEPS)
	$(MAKE) --no-print-directory timed STEP=pytest
	$(MAKE) --no-print-directory timed STEP=ci-build
	$(MAKE) --no-print-directory timed STEP=signoff-ci
	$(MAKE) --no-print-directory timed STEP=sigma-check
	$(MAKE) --no-print-directory timed STEP=constraint-between
	$(PY) tools/budgets.py $(BUILD) $(STEPS) > $(BUILD)/reports/ci-timing.md

timed:
	@start=$$(date +%s); $(MAKE) --no-print-directory $(STEP); status=$$?; \
	echo "$(STEP) $$(( $$(date +%s) - start ))" >> $(STEPS); exit $$status

# A worker per usable core, because most tests wait on one ngspice run at a time
pytest: setup
	$(PY) -m pytest -q -n auto --dist loadgroup --no-loadscope-reorder tests

ci-build: setup
	$(PY) -m palsub run configs/ci.toml --build $(BUILD)

signoff-ci:
	signoff run signoff/ci.toml

# Our sigma/mean of one arc against signoff's mismatch run of it and a hand estimate
sigma-check:
	$(PY) tools/sigma_check.py $(BUILD) --report $(BUILD)/signoff/ci/report.json --config configs/ci.toml

# Every written constraint table against direct runs between its index points, which fails on a miss
constraint-between: setup
	$(PY) -m palsub between configs/ci.toml --build $(BUILD)

# A comma that $(if) does not take for its own
COMMA := ,

# The committed report names one clean revision, so a build from uncommitted changes is refused. TWO_CORES
# names the build folder of the same make test run under taskset -c 0,1, whose figures stand beside.
timing-report:
	$(PY) tools/budgets.py --clean $(BUILD) $(STEPS) \
		$(if $(TWO_CORES),--beside $(TWO_CORES) $(TWO_CORES)/reports/ci-steps.txt "under taskset -c 0$(COMMA)1") \
		> $(BUILD)/reports/ci-timing-clean.md
	cp $(BUILD)/reports/ci-timing-clean.md reports/ci-timing.md

# Benchmarks of the deck layout on the CI build, a revision with uncommitted changes named dirty
bench: setup
	$(PY) -m palsub bench montecarlo configs/ci.toml --build $(BUILD)
	$(PY) -m palsub bench nominal configs/ci.toml --build $(BUILD)
	{ printf '# Benchmarks\n\n'; cat $(BUILD)/reports/bench-*.md; } > reports/bench.md

clean:
	rm -rf $(BUILD)

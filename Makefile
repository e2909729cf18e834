PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
DESIGNS := buffer_50p

.PHONY: setup views signoff cases compare crossings devices test mc wiring evaluate size

# PYTHON PACKAGES
setup: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

# NETLISTS AND LAYOUTS
views: setup
	$(BIN)/tahsize views $(DESIGNS)
	@for design in $(DESIGNS); do $(BIN)/tahsize start specs/$$design.toml --folder build/$$design || exit 1; done

# SIGN-OFF
# Each design's run is a target of its own, so that make -j runs the designs at the same time.
# signoff empties the run's folder when it starts, so the record of the tree is written just
# before the run and copied into the folder after it.
RUNS := $(DESIGNS:%=run-%)

.PHONY: runs $(RUNS)

signoff: views
	@$(MAKE) --no-print-directory runs

runs:
	@$(MAKE) --no-print-directory -j $(words $(DESIGNS)) $(RUNS)

$(RUNS): run-%:
	@$(BIN)/tahsize record $* build/$*/tree.toml
	@signoff run signoff/$*.toml; verdict=$$?; \
	  cp build/$*/tree.toml build/signoff/$*/tree.toml || exit 1; \
	  exit $$verdict

# STUDIES OUTSIDE CI
# The study's cases at every corner, and the full step before and after extraction.
cases: views
	@for design in $(DESIGNS); do $(BIN)/tahsize cases $$design || exit 1; done

compare: views
	@for design in $(DESIGNS); do \
	  signoff extract signoff/$$design.toml && $(BIN)/tahsize compare $$design tt_27 sf_m40 || exit 1; \
	done

# CROSSINGS OUTSIDE CI
# The quiescent, step, hold and loopgain benches at the crossings of supply, corner and passives,
# one signoff sim a core, as in make crossings CORES=8.
CORES ?= 1

crossings: views
	@for design in $(DESIGNS); do $(BIN)/tahsize crossings $$design -j $(CORES) || exit 1; done

# BATCH SIMULATION OUTSIDE CI
# Each net's wiring capacitance from a fresh extraction, and the optimiser's templates at every
# corner with that allowance, one ngspice run a core. tahsize evaluate writes its run record
# beside the sizing.
wiring: views
	@for design in $(DESIGNS); do signoff extract signoff/$$design.toml && $(BIN)/tahsize wiring $$design || exit 1; done

evaluate: setup
	@for design in $(DESIGNS); do $(BIN)/tahsize evaluate $$design || exit 1; done

# SIZING FROM A SPECIFICATION
# The three-stage optimiser on one specification, with the counts of SIZE_COUNTS, one ngspice run
# or equation screen a core. It writes build/size/NAME/ with the chosen sizing, its run record,
# the front and the chosen sizing's netlist and layout. The default counts end in about 20 minutes
# on 8 cores. The committed run of buffer_50p names its own counts in designs/buffer_50p/sized/record.toml.
SPEC ?= specs/buffer_50p.toml
SIZE_COUNTS ?= --seed 1 --population 4 --generations 1 --finalists 1

size: setup
	$(BIN)/tahsize size $(SPEC) $(SIZE_COUNTS)

# MISMATCH SAMPLES OUTSIDE CI
# The offset and quiescent benches with more samples than the rows', as in make mc SAMPLES=400.
# Both run even when the first misses a row, and make fails if either does.
mc:
	signoff sim signoff/buffer_50p.toml offset --samples $(SAMPLES); offset=$$?; \
	signoff sim signoff/buffer_50p.toml quiescent --samples $(SAMPLES); quiescent=$$?; \
	exit $$((offset > quiescent ? offset : quiescent))

# DEVICE TABLES
# The kit's nfet and pfet at every corner, written to data/devices/CORNER.csv.
devices: setup
	$(BIN)/tahsize devices

# TESTS
# The layout comes first, since tests read the built views. pytest then runs beside the signoff
# runs, with its output held in build/pytest.log until both end.
test: setup
	$(MAKE) views
	@$(BIN)/pytest -q -p no:cacheprovider > build/pytest.log 2>&1 & tests=$$!; \
	  $(MAKE) --no-print-directory runs; runs=$$?; \
	  wait $$tests; pytest=$$?; \
	  echo "PYTEST (build/pytest.log)"; cat build/pytest.log; \
	  echo "PENDING (signoff/pending)"; cat signoff/pending; \
	  [ $$pytest -eq 0 ] && [ $$runs -eq 0 ]

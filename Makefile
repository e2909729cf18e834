PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
DESIGNS := buffer_50p

.PHONY: setup views signoff cases compare devices test mc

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
# signoff empties the run's folder when it starts, so the record of the tree is written just
# before the run and copied into the folder after it.
signoff: views
	@for design in $(DESIGNS); do \
	  $(BIN)/tahsize record $$design build/$$design/tree.toml || exit 1; \
	  signoff run signoff/$$design.toml; verdict=$$?; \
	  cp build/$$design/tree.toml build/signoff/$$design/tree.toml || exit 1; \
	  [ $$verdict -eq 0 ] || exit 1; \
	done

# STUDIES OUTSIDE CI
# The study's cases at every corner, and the full step before and after extraction.
cases: views
	@for design in $(DESIGNS); do $(BIN)/tahsize cases $$design || exit 1; done

compare: views
	@for design in $(DESIGNS); do \
	  signoff extract signoff/$$design.toml && $(BIN)/tahsize compare $$design tt_27 sf_m40 || exit 1; \
	done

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
# The layout comes first, since the offset test simulates its extracted netlist.
test: setup
	$(MAKE) views
	$(BIN)/pytest -q
	$(MAKE) signoff
	@echo "PENDING (signoff/pending)"
	@cat signoff/pending

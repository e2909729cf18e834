PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
DESIGNS := buffer_50p

.PHONY: setup views signoff test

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

# SIGN-OFF
signoff: views
	@for design in $(DESIGNS); do signoff run signoff/$$design.toml || exit 1; done

# TESTS
test: setup
	$(BIN)/pytest -q
	$(MAKE) views signoff
	@echo "PENDING (signoff/pending)"
	@cat signoff/pending

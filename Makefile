# ------------------------------------------------------------------------
# Makefile   Build, test and sign off the Ogbal library
# ------------------------------------------------------------------------

PYTHON ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)
BUILD   = build

.PHONY: all test venv clean

all:
	$(PYTHON) -m ogbal.build --out $(BUILD)

test: all
	$(PYTHON) -m pytest -q tests
	signoff run signoff/ogbal.toml

venv:
	python3 -m venv .venv
	.venv/bin/python -m pip install -e '.[test]'

clean:
	rm -rf $(BUILD)

# ------------------------------------------------------------------------
# Makefile   Build, test and sign off the Ogbal library
# ------------------------------------------------------------------------

PYTHON3 ?= $(shell command -v python3.11 || command -v python3)
PYTHON  ?= .venv/bin/python
JOBS    ?= $(shell nproc)
BUILD    = build
VENV     = .venv/installed

TYPICAL  = lib/ogbal_tt_1p20V_25C.lib

.PHONY: all cells views test clean

all: $(VENV)
	$(PYTHON) -m ogbal.build --out $(BUILD) --jobs $(JOBS)
	signoff extract signoff/ogbal.toml
	$(PYTHON) -m ogbal.characterise --build $(BUILD) --jobs $(JOBS)

# committed Liberty and specify delays, from the last build
views:
	mkdir -p lib
	cp $(BUILD)/lib/*.lib lib/
	$(PYTHON) -m ogbal.characterise.specify $(TYPICAL)

# a few cells alone, as a planted fault rebuilds them in its copy; it uses
# the environment already made and never installs
cells:
	$(PYTHON) -m ogbal.build --out $(BUILD) --jobs $(JOBS) $(CELLS)
	signoff extract signoff/ogbal.toml $(CELLS)

test: all
	$(PYTHON) -m pytest -q tests
	signoff run signoff/ogbal.toml

# environment, made on first use and again when the package list changes
$(VENV): pyproject.toml
	$(PYTHON3) -c 'import sys; sys.exit(sys.version_info < (3, 11))' \
	    || { echo "error: $(PYTHON3) is older than Python 3.11" >&2; exit 1; }
	$(PYTHON3) -m venv .venv
	.venv/bin/python -m pip install --progress-bar off -e '.[test]'
	touch $@

clean:
	rm -rf $(BUILD)

# ----------------------------------------------------------------------------
# Makefile : set-up, characterisation and tests of arc-ledger
# ----------------------------------------------------------------------------

PYTHON ?= python3
CORNER ?= tt_025C_1v80
JOBS   ?=
BUILD  ?= build

JOBS_FLAG = $(if $(JOBS),--jobs $(JOBS),)

.PHONY: install lib test clean

install:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

lib: install
	$(PYTHON) -m arc_ledger lib --corner $(CORNER) --build $(BUILD) $(JOBS_FLAG)

test: install
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf $(BUILD)

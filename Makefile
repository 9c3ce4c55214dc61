# ----------------------------------------------------------------------------
# Makefile : set-up, characterisation and tests of arc-ledger
# ----------------------------------------------------------------------------

PYTHON ?= python3
CORNER ?= tt_025C_1v80
JOBS   ?=
BUILD  ?= build

JOBS_FLAG = $(if $(JOBS),--jobs $(JOBS),)

.PHONY: install lib sample verify test clean

install:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

lib: install
	$(PYTHON) -m arc_ledger lib --corner $(CORNER) --build $(BUILD) $(JOBS_FLAG)

sample: install
	$(PYTHON) -m arc_ledger lib --sample --build $(BUILD) $(JOBS_FLAG)
	$(PYTHON) -m arc_ledger leakage --build $(BUILD) $(JOBS_FLAG)

verify: install
	$(PYTHON) -m arc_ledger verify leakage --build $(BUILD) $(JOBS_FLAG)
	$(PYTHON) -m arc_ledger verify power --build $(BUILD) $(JOBS_FLAG)

test: install
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf $(BUILD)

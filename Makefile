# ----------------------------------------------------------------------------
# Makefile : set-up, characterisation and tests of arc-ledger
# ----------------------------------------------------------------------------

PYTHON ?= python3
CORNER ?=
JOBS   ?=
BUILD  ?= build
TESTS  ?= tests

# Without CORNER each command takes its own default: lib writes tt_025C_1v80,
# verify checks every written corner.
CORNER_FLAGS = $(foreach corner,$(CORNER),--corner $(corner))
JOBS_FLAG    = $(if $(JOBS),--jobs $(JOBS),)

.PHONY: install lib sample verify study test clean

install:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

lib: install
	$(PYTHON) -m arc_ledger lib $(CORNER_FLAGS) --build $(BUILD) $(JOBS_FLAG)

sample: install
	$(PYTHON) -m arc_ledger lib --sample --build $(BUILD) $(JOBS_FLAG)
	$(PYTHON) -m arc_ledger lib --leakage-only --corner tt_025C_1v80 --build $(BUILD) $(JOBS_FLAG)
	$(PYTHON) -m arc_ledger leakage --build $(BUILD) $(JOBS_FLAG)

verify: install
	$(PYTHON) -m arc_ledger verify leakage $(CORNER_FLAGS) --build $(BUILD) $(JOBS_FLAG)
	$(PYTHON) -m arc_ledger verify power $(CORNER_FLAGS) --build $(BUILD) $(JOBS_FLAG)
	$(PYTHON) -m arc_ledger verify function $(CORNER_FLAGS) --build $(BUILD) $(JOBS_FLAG)
	$(PYTHON) -m arc_ledger verify paths $(CORNER_FLAGS) --build $(BUILD) $(JOBS_FLAG)
	$(PYTHON) -m arc_ledger verify constraints $(CORNER_FLAGS) --build $(BUILD) $(JOBS_FLAG)
	$(PYTHON) -m arc_ledger verify mapping $(CORNER_FLAGS) --build $(BUILD) $(JOBS_FLAG)

# every kit corner of the sixteen-corner leakage run; temperature at tt_025C_1v80 and tt_100C_1v80
study: install
	$(PYTHON) -m arc_ledger study rank --gate --build $(BUILD) $(JOBS_FLAG)
	$(PYTHON) -m arc_ledger study shipped --gate --build $(BUILD) $(JOBS_FLAG)
	$(PYTHON) -m arc_ledger study temperature --build $(BUILD) $(JOBS_FLAG)

# pytest exits 5 when it collects no test; make reports every failure as 2, so say it here
test: install
	@status=0; $(PYTHON) -m pytest -q $(TESTS) || status=$$?; \
	if [ $$status -eq 5 ]; then echo "make test: pytest collected no test in $(TESTS)" >&2; fi; \
	exit $$status

clean:
	rm -rf $(BUILD)

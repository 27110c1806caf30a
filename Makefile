# ----------------------------------------------------------------------------
# Makefile    elm-watch views, tests and sign-off
# ----------------------------------------------------------------------------

BASE_PYTHON ?= python3
SIGNOFF     ?= signoff
CORES       ?= $(shell nproc)
BUILD       := build
VENV        := $(BUILD)/venv
PYTHON      := $(VENV)/bin/python
STAMPS      := $(BUILD)/stamps
CONFIG      := signoff/elm_watch.toml
LIMITS      := signoff/elm_watch.limits.toml
TIMES       := $(BUILD)/stage-times.txt
TIMED        = /usr/bin/time -a -o $(TIMES) -f "$(1) %e %U %S"
FLOW         = env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -f $(FLOW_HOME)/Makefile
ROUTED       = $(BUILD)/block/results/elmw_hv/elmw_rows/base

# the characteriser, the study, the flow and the tests that run ngspice all read it
export CORES

# ---- sources of each stage ----------------------------------------------------

DRAWING      := $(addprefix elmwatch/,build.py cellfile.py cores.py generators.py layout.py magic.py \
                  schematic_drawing.py settoff.py site.py template.py) \
                $(addprefix elmwatch/characterise/,__init__.py cells.py netlist.py) \
                $(wildcard cells/*/cell.toml cells/*/*.spice)
CHARACTERISER := $(wildcard elmwatch/characterise/*.py) elmwatch/cores.py $(LIMITS)
PLATFORM     := $(wildcard platform/elmw_hv/* lef/*.lef lib/*.lib cells/*/*.spice cells/*/*.v) \
                $(addprefix elmwatch/,platform.py site.py template.py)
BLOCK        := $(wildcard block/elmw_rows/*)

.PHONY: all venv layouts extract lib views platform block picture test signoff check clean
.DELETE_ON_ERROR:

all: venv layouts extract lib block

# ---- Python environment -------------------------------------------------------

# Every Python step runs in this environment, so the interpreter that makes it needs no package.
venv: $(VENV)/ready

$(VENV)/ready: .ci/requirements.txt
	@$(BASE_PYTHON) -c 'import sys; sys.exit(sys.version_info[:2] != (3, 11))' \
	    || { echo "make: $(BASE_PYTHON) is not Python 3.11"; exit 1; }
	rm -rf $(VENV)
	$(BASE_PYTHON) -m venv $(VENV)
	$(call TIMED,venv) $(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir -r .ci/requirements.txt
	touch $@

# ---- views ------------------------------------------------------------------

# Each stage leaves a stamp, so that a stage runs again only when its sources or an earlier
# stage are newer than its stamp.
layouts: $(STAMPS)/layouts
extract: $(STAMPS)/extract
lib:     $(STAMPS)/lib

$(STAMPS)/layouts: $(VENV)/ready $(DRAWING)
	@mkdir -p $(STAMPS)
	$(call TIMED,layouts) $(PYTHON) -m elmwatch.build --build $(BUILD) --workers $(CORES)
	touch $@

$(STAMPS)/extract: $(STAMPS)/layouts $(CONFIG) $(LIMITS)
	$(call TIMED,extract) $(SIGNOFF) extract $(CONFIG) --to $(BUILD)/extracted
	touch $@

$(STAMPS)/lib: $(STAMPS)/extract $(CHARACTERISER)
	$(call TIMED,characterise) $(PYTHON) -m elmwatch.characterise --build $(BUILD) --workers $(CORES)
	touch $@

# refreshes the committed views after a layout or device change
views: $(STAMPS)/lib
	cp $(BUILD)/lef/elm_watch_site.lef $(patsubst cells/%/,$(BUILD)/lef/%.lef,$(wildcard cells/*/)) lef/
	cp $(BUILD)/lib/*.lib lib/
	$(PYTHON) -m elmwatch.characterise.specify lib/elmw_hv_typ_3p30V_25C.lib
	$(PYTHON) -m elmwatch.report

# ---- the flow platform and the routed block ------------------------------------

# A design points PLATFORM_DIR at the written folder, which reads nothing from the repository.
platform: $(STAMPS)/platform
block:    $(STAMPS)/block

$(STAMPS)/platform: $(STAMPS)/layouts $(PLATFORM)
	$(PYTHON) -m elmwatch.platform $(BUILD)/platform/elmw_hv
	touch $@

$(STAMPS)/block: $(STAMPS)/platform $(BLOCK)
	rm -rf $(BUILD)/block && mkdir -p $(BUILD)/block
	$(call TIMED,block) $(FLOW) -C $(BUILD)/block DESIGN_CONFIG=$(CURDIR)/block/elmw_rows/config.mk \
	    NUM_CORES=$(CORES) > $(BUILD)/block/flow.log 2>&1 \
	    || { tail -40 $(BUILD)/block/flow.log; exit 1; }
	@tail -18 $(BUILD)/block/flow.log
	touch $@

picture: $(STAMPS)/block
	klayout -zz -r block/elmw_rows/picture.py -rd gds=$(ROUTED)/6_final.gds -rd png=$(BUILD)/block/elmw_rows.png

# ---- checks -----------------------------------------------------------------

test: $(STAMPS)/lib $(STAMPS)/block
	$(call TIMED,tests) $(PYTHON) -m pytest -q tests

signoff: $(STAMPS)/lib $(STAMPS)/block
	$(call TIMED,signoff) $(SIGNOFF) run $(CONFIG)

check: test signoff
	@echo "---- signoff/pending"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)

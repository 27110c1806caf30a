# ----------------------------------------------------------------------------
# Makefile    elm-watch views, tests and sign-off
# ----------------------------------------------------------------------------

BASE_PYTHON ?= python3
SIGNOFF     ?= signoff
BUILD       := build
VENV        := $(BUILD)/venv
PYTHON      := $(VENV)/bin/python
CONFIG      := signoff/elm_watch.toml
TIMES       := $(BUILD)/stage-times.txt
TIMED        = /usr/bin/time -a -o $(TIMES) -f "$(1) %e %U %S"
CORES       ?= $(shell nproc)
FLOW         = env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -f $(FLOW_HOME)/Makefile
ROUTED       = $(BUILD)/block/results/elmw_hv/elmw_rows/base

.PHONY: all venv layouts extract lib views platform block picture test signoff check clean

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

layouts: venv
	@mkdir -p $(BUILD)
	$(call TIMED,layouts) $(PYTHON) -m elmwatch.build --build $(BUILD)

extract: layouts
	$(call TIMED,extract) $(SIGNOFF) extract $(CONFIG) --to $(BUILD)/extracted

lib: extract
	$(call TIMED,characterise) $(PYTHON) -m elmwatch.characterise --build $(BUILD)

# refreshes the committed views after a layout or device change
views: lib
	cp $(BUILD)/lef/elm_watch_site.lef $(patsubst cells/%/,$(BUILD)/lef/%.lef,$(wildcard cells/*/)) lef/
	cp $(BUILD)/lib/*.lib lib/
	$(PYTHON) -m elmwatch.characterise.specify lib/elmw_hv_typ_3p30V_25C.lib
	$(PYTHON) -m elmwatch.report

# ---- the flow platform and the routed block ------------------------------------

# A design points PLATFORM_DIR at the written folder, which reads nothing from the repository.
platform: venv layouts
	$(PYTHON) -m elmwatch.platform $(BUILD)/platform/elmw_hv

block: platform
	rm -rf $(BUILD)/block && mkdir -p $(BUILD)/block
	$(call TIMED,block) $(FLOW) -C $(BUILD)/block DESIGN_CONFIG=$(CURDIR)/block/elmw_rows/config.mk \
	    NUM_CORES=$(CORES) > $(BUILD)/block/flow.log 2>&1 \
	    || { tail -40 $(BUILD)/block/flow.log; exit 1; }
	@tail -18 $(BUILD)/block/flow.log

picture: block
	klayout -zz -r block/elmw_rows/picture.py -rd gds=$(ROUTED)/6_final.gds -rd png=$(BUILD)/block/elmw_rows.png

# ---- checks -----------------------------------------------------------------

test: lib block
	$(call TIMED,tests) $(PYTHON) -m pytest -q tests

signoff: lib block
	$(call TIMED,signoff) $(SIGNOFF) run $(CONFIG)

check: lib block test signoff
	@echo "---- signoff/pending"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)

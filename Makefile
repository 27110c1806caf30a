# ----------------------------------------------------------------------------
# Makefile    elm-watch views, tests and sign-off
# ----------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
BUILD   := build
CONFIG  := signoff/elm_watch.toml
TIMES   := $(BUILD)/stage-times.txt
TIMED    = /usr/bin/time -a -o $(TIMES) -f "$(1) %e %U %S"

.PHONY: all layouts extract lib views test signoff check clean

all: layouts extract lib

# ---- views ------------------------------------------------------------------

layouts:
	@mkdir -p $(BUILD)
	$(call TIMED,layouts) $(PYTHON) -m elmwatch.build --build $(BUILD)

extract: layouts
	$(call TIMED,extract) $(SIGNOFF) extract $(CONFIG) --to $(BUILD)/extracted

lib: extract
	$(call TIMED,characterise) $(PYTHON) -m elmwatch.characterise --build $(BUILD)

# refreshes the committed views after a layout or device change
views: lib
	cp $(BUILD)/lef/*.lef lef/
	cp $(BUILD)/lib/*.lib lib/
	$(PYTHON) -m elmwatch.characterise.specify lib/elmw_hv_typ_3p30V_25C.lib
	$(PYTHON) -m elmwatch.report

# ---- checks -----------------------------------------------------------------

test: lib
	$(call TIMED,tests) $(PYTHON) -m pytest -q tests

signoff: lib
	$(call TIMED,signoff) $(SIGNOFF) run $(CONFIG)

check: lib test signoff
	@echo "---- signoff/pending"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)

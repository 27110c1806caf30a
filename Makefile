# ----------------------------------------------------------------------------
# Makefile    elm-watch views, tests and sign-off
# ----------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
BUILD   := build
CONFIG  := signoff/elm_watch.toml
TIMES   := $(BUILD)/stage-times.txt
TIMED    = /usr/bin/time -a -o $(TIMES) -f "$(1) %e %U %S"

.PHONY: all layouts extract lef test signoff check clean

all: layouts extract

# ---- views ------------------------------------------------------------------

layouts:
	@mkdir -p $(BUILD)
	$(call TIMED,layouts) $(PYTHON) -m elmwatch.build --build $(BUILD)

extract: layouts
	$(call TIMED,extract) $(SIGNOFF) extract $(CONFIG) --to $(BUILD)/extracted

# refreshes the committed LEF after a layout change
lef: layouts
	cp $(BUILD)/lef/*.lef lef/

# ---- checks -----------------------------------------------------------------

test: layouts
	$(call TIMED,tests) $(PYTHON) -m pytest -q tests

signoff: layouts
	$(call TIMED,signoff) $(SIGNOFF) run $(CONFIG)

check: extract test signoff
	@echo "---- signoff/pending"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)

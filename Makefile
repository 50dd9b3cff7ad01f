# Follower build and checks

SHELL := /bin/bash

PDK_ROOT ?= /opt/pdk
export PDK_ROOT

XSCHEM ?= xschem
PYTHON ?= python3
SIGNOFF ?= signoff
XSCHEM_TIMEOUT ?= 120

BUILD := build
NETLIST_DIR := $(BUILD)/netlist
WORK_DIR := $(BUILD)/xschem
LOG_DIR := $(BUILD)/log

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=$(NETLIST_DIR)/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(sort $(wildcard signoff/*.toml)))

.DELETE_ON_ERROR:
.PHONY: all test signoff plots loop-fine clean

all: $(NETLISTS)

# Schematic netlists
#
# xschem exits 0 after a missing symbol and only comments the instance out,
# so its log and the netlist are both searched before the netlist is kept.
# Each run gets its own output folder and HOME, because parallel runs that
# share $HOME/.xschem can fail while it is first written.
$(NETLIST_DIR)/%.spice: xschem/%.sch xschem/xschemrc
	@echo "netlist: $* from $<"
	@rm -rf $(WORK_DIR)/$*
	@mkdir -p $(WORK_DIR)/$* $(NETLIST_DIR)
	@home="$(CURDIR)/$(WORK_DIR)/$*/home"; \
	mkdir -p "$$home/.xschem"; \
	log="$(WORK_DIR)/$*/xschem.log"; \
	netlist="$(WORK_DIR)/$*/$*.spice"; \
	status=0; \
	HOME="$$home" timeout $(XSCHEM_TIMEOUT) $(XSCHEM) -n -s -q -x -r \
	  --rcfile "$(CURDIR)/xschem/xschemrc" \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o "$(CURDIR)/$(WORK_DIR)/$*" -N "$*.spice" "$(CURDIR)/$<" \
	  < /dev/null > "$$log" 2>&1 || status=$$?; \
	fault=""; \
	if [ $$status -ne 0 ]; then fault="xschem exited with status $$status"; \
	elif grep -qiE 'error|not found|missing|unable to' "$$log"; then fault="xschem reported a problem"; \
	elif [ ! -s "$$netlist" ]; then fault="no netlist was written"; \
	elif ! grep -qE '^\.subckt $*( |$$)' "$$netlist"; then fault="the netlist has no .subckt $*"; \
	elif ! grep -qE '^\.ends' "$$netlist"; then fault="the netlist has no .ends"; \
	elif grep -qi 'missing' "$$netlist"; then fault="the netlist has a missing symbol"; \
	fi; \
	if [ -n "$$fault" ]; then \
	  echo "netlist: $* FAILED, $$fault" >&2; \
	  cat "$$log" >&2; \
	  grep -i 'missing' "$$netlist" >&2 2>/dev/null || true; \
	  exit 1; \
	fi; \
	mv "$$netlist" "$@"; \
	echo "netlist: $* written to $@"

# Tests and sign-off
#
# pytest exits 5 when it collects nothing, which counts as a failure here.
# Every step runs even after an earlier one fails, so one log shows them all.
test: all
	@mkdir -p $(LOG_DIR)
	@failed=""; \
	echo "test: python3 -m pytest -q tests"; \
	status=0; \
	$(PYTHON) -m pytest -q tests || status=$$?; \
	if [ $$status -eq 5 ]; then \
	  echo "test: pytest collected no tests" >&2; failed="$$failed pytest"; \
	elif [ $$status -ne 0 ]; then \
	  echo "test: pytest failed with status $$status" >&2; failed="$$failed pytest"; \
	else \
	  echo "test: pytest passed"; \
	fi; \
	echo "test: open items in signoff/pending"; \
	if [ -f signoff/pending ]; then cat signoff/pending; else echo "(no signoff/pending file)"; fi; \
	if [ -z "$(CONFIGS)" ]; then \
	  echo "test: no sign-off configuration in signoff/" >&2; failed="$$failed signoff"; \
	fi; \
	for config in $(CONFIGS); do \
	  name=$$(basename "$$config" .toml); \
	  echo "test: $(SIGNOFF) run $$config (log in $(LOG_DIR)/signoff-$$name.log)"; \
	  status=0; \
	  set -o pipefail; \
	  $(SIGNOFF) run "$$config" < /dev/null 2>&1 | tee "$(LOG_DIR)/signoff-$$name.log" || status=$$?; \
	  if [ $$status -ne 0 ]; then \
	    echo "test: $$config failed with status $$status" >&2; failed="$$failed $$name"; \
	  else \
	    echo "test: $$config done"; \
	  fi; \
	done; \
	if [ -n "$$failed" ]; then echo "test: FAILED:$$failed" >&2; exit 1; fi; \
	echo "test: all passed"

# Sign-off of every configuration, and the datasheet plots from its runs
signoff: all
	@for config in $(CONFIGS); do \
	  echo "signoff: $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run "$$config" < /dev/null || exit 1; \
	done

plots:
	MPLBACKEND=Agg $(PYTHON) -m doc.plots

# Loop figures on the 20 mV grid against a 5 mV grid, kept in runs/. The
# project's row at -40 C repeats the loop at ss_cold and ff_hot, and only
# the corners' own runs are kept.
loop-fine: all
	@mkdir -p runs
	@echo "# make loop-fine: loop bench at 20 mV and 5 mV steps" > runs/loop_fine.txt
	@for corner in ss_cold ff_hot; do \
	  for step in 20 5; do \
	    echo "loop-fine: $$corner at $$step mV"; \
	    $(SIGNOFF) sim signoff/follower.toml loop --corner $$corner --samples 0 --at loop_step_mv=$$step < /dev/null \
	      | grep -E '^loop [a-z_]+ loop_step_mv=[0-9.]+:' >> runs/loop_fine.txt || exit 1; \
	  done; \
	done
	@cat runs/loop_fine.txt

include benches.mk
include layout/layout.mk

clean:
	rm -rf $(BUILD) .pytest_cache
	find . -name __pycache__ -type d -prune -exec rm -rf {} +

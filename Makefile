# jamrect build and checks

PYTHON := build/venv/bin/python
.DEFAULT_GOAL := all
CONFIGS := $(filter-out %.limits.toml %.cells.toml,$(wildcard signoff/*.toml))

.PHONY: all venv gmid sim test check readme crossings start-low-corners

include mk/rtl.mk
include mk/layout.mk

all: venv rtl core-netlist

# python environment
venv: build/venv/.done

build/venv/.done: requirements.txt
	python3 -m venv build/venv
	build/venv/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# gm/ID tables at every corner
gmid: venv
	$(PYTHON) scripts/gmid.py

# main job: the whole circuit at -6 dBm, typical, then its efficiency
sim: rtl
	signoff sim signoff/jamrect.toml whole --corner tt --at pav=-6 --at iload=10u
	signoff sim signoff/jamrect.toml eff --corner tt --at pav=-6

# own tests
test: venv rtl ctrl-netlist
	$(PYTHON) -m pytest -q tests

# tests, then every sign-off configuration, then the open items
# The smaller configurations run beside the macro's, whose last runs leave cores idle;
# their output follows the macro's.
MAIN_CONFIG := signoff/jamrect.toml
SIDE_CONFIGS := $(filter-out $(MAIN_CONFIG),$(CONFIGS))
check: test
	@mkdir -p build/check; status=0; pids=""; \
	for config in $(SIDE_CONFIGS); do \
		signoff run $$config > build/check/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	echo "check: signoff run $(MAIN_CONFIG)"; \
	signoff run $(MAIN_CONFIG) || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(SIDE_CONFIGS); do \
		echo "check: signoff run $$config"; \
		cat build/check/$$(basename $$config .toml).log; \
	done; \
	echo "check: open items in signoff/pending"; \
	cat signoff/pending; \
	exit $$status

# README tables from the sign-off run left in build/signoff; RUN names that run
readme: venv
	$(PYTHON) scripts/readme_table.py --run "$(RUN)" jamrect cold_start rect_core

# each block's shortest bench at the crossing corners, outside CI; results in doc/crossings.rst
# A missed row is a result of these runs, so a FAIL verdict (exit 1) does not stop the
# table; a configuration error or crash still does.
crossings: all
	signoff run crossings/crossings.toml || [ $$? -eq 1 ]
	$(PYTHON) scripts/corner_table.py --run "$(RUN)" --crossings build/signoff/crossings/spec/table.md

# the -12 dBm cold start at the corners that CI leaves out; results in the design notes
start-low-corners: all
	signoff sim signoff/cold_start.toml start_low --corner ss_cold,ff_hot -j 2 --out build/signoff/start_low_corners

PYTHON ?= python3
CELL ?= ovel_lsup_1
CONFIGS = signoff/ovel.toml signoff/ovel_skew.toml signoff/ovel_fast.toml
FLOW_HOME ?= /opt/orfs/flow
KPEX_PYTHON ?= /root/.pyenv/versions/3.12.1/bin/python
KPEX_VENV = build/kpex/venv
BLOCK = build/block
FINAL = $(BLOCK)/results/ihp-sg13g2/ovel_block/base

.PHONY: setup cells lib kit datasheet views extract block signoff size adopt recheck test pytest clean

setup:
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt
	test -x $(KPEX_VENV)/bin/python || $(KPEX_PYTHON) -m venv $(KPEX_VENV)
	$(KPEX_VENV)/bin/python -m pip install --no-cache-dir --quiet -r requirements-kpex.txt

cells:
	$(PYTHON) -m ovel build

extract: cells
	signoff extract signoff/ovel.toml

lib: extract
	$(PYTHON) -m ovel lib

# The kit's shifter is written out of the IO library into build/kit for the datasheet comparison.
kit:
	$(PYTHON) -m ovel kit
	signoff extract signoff/levelup.toml

datasheet: lib kit
	$(PYTHON) -m ovel datasheet

views: datasheet
	$(PYTHON) -m ovel block --out $(BLOCK)
	$(PYTHON) -m ovel views

# The flow starts afresh each time, because it does not see a changed cell GDS.
block: cells
	$(PYTHON) -m ovel block --out $(BLOCK)
	rm -rf $(BLOCK)/results $(BLOCK)/logs $(BLOCK)/reports $(BLOCK)/objects
	cd $(BLOCK) && $(MAKE) -f $(FLOW_HOME)/Makefile FLOW_HOME=$(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/block/config.mk \
		OVEL_PYTHON=$$($(PYTHON) -c 'import sys; print(sys.executable)') > flow.log 2>&1 || { tail -n 40 flow.log; exit 1; }
	$(PYTHON) -m ovel thick-nets $(FINAL)/6_final.v
	openroad -python -exit block/neighbours.py $(FINAL)/6_final.odb $(BLOCK)/neighbours.txt > /dev/null
	cat $(BLOCK)/neighbours.txt

# Only a last line of SIGNOFF PASS is signed off; OPEN leaves the rows of signoff/pending.
signoff: datasheet block
	@status=0; for config in $(CONFIGS); do \
		signoff run $$config | tee build/$$(basename $$config .toml).signoff.txt; \
		verdict=$$(tail -n 1 build/$$(basename $$config .toml).signoff.txt); \
		case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1 ;; esac; \
	done; \
	echo "== signoff/pending"; grep -v '^[[:space:]]*$$' signoff/pending; \
	exit $$status

# The default search (limits/loop.toml) from the hand-sized start; the chosen sizing and its scores go to runs/CELL.
size: setup
	$(PYTHON) -m ovel size $(CELL)

# The run's result becomes the library's cell, and the committed views follow it.
adopt:
	$(PYTHON) -m ovel adopt $(CELL)
	$(MAKE) views

# Every cell with an adopted sizing, measured again against the scores the loop wrote for it.
CHOSEN = $(patsubst cells/%/chosen.yaml,%,$(wildcard cells/*/chosen.yaml))

recheck:
	@status=0; for cell in $(CHOSEN); do $(PYTHON) -m ovel recheck $$cell || status=1; done; exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

test: setup signoff recheck pytest

clean:
	rm -rf build

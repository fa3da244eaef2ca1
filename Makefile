PYTHON ?= python3
CELL ?= ovel_lsup_1
CONFIGS = signoff/ovel.toml signoff/ovel_skew.toml

.PHONY: setup cells lib kit datasheet views extract signoff size test pytest clean

setup:
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt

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
	$(PYTHON) -m ovel views

# Only a last line of SIGNOFF PASS is signed off; OPEN leaves the rows of signoff/pending.
signoff: datasheet
	@status=0; for config in $(CONFIGS); do \
		signoff run $$config | tee build/$$(basename $$config .toml).signoff.txt; \
		verdict=$$(tail -n 1 build/$$(basename $$config .toml).signoff.txt); \
		case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1 ;; esac; \
	done; \
	echo "== signoff/pending"; grep -v '^[[:space:]]*$$' signoff/pending; \
	exit $$status

size: setup
	$(PYTHON) -m ovel build $(CELL)
	signoff run signoff/ovel.toml --only drc,lvs,pex,spec

pytest:
	$(PYTHON) -m pytest -q tests

test: setup signoff pytest

clean:
	rm -rf build

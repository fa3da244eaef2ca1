PYTHON ?= python3
CELL ?= ovel_lsup_1
CONFIGS = signoff/ovel.toml signoff/ovel_skew.toml

.PHONY: setup cells lib views extract signoff size test pytest clean

setup:
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt

cells:
	$(PYTHON) -m ovel build

extract: cells
	signoff extract signoff/ovel.toml

lib: extract
	$(PYTHON) -m ovel lib

views: lib
	$(PYTHON) -m ovel views

# Only a last line of SIGNOFF PASS is signed off; OPEN leaves the rows of signoff/pending.
signoff: lib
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

PYTHON ?= python3

.PHONY: all tables test signoff clean

all: tables

tables: build/gmid/sg13_lv_nmos_l130n.csv

build/gmid/sg13_lv_nmos_l130n.csv: scripts/gmid.py scripts/pameas/spice.py
	$(PYTHON) scripts/gmid.py --out build/gmid

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/stepload_pa.toml

clean:
	rm -rf build

PYTHON ?= python3

.PHONY: all tables layout extract layout-picture test signoff drive-checks efficiency crossings plots clean

all: tables layout extract

tables: build/gmid/sg13_lv_nmos_l130n.csv

build/gmid/sg13_lv_nmos_l130n.csv: scripts/gmid.py scripts/pameas/spice.py
	$(PYTHON) scripts/gmid.py --out build/gmid

# pa_core's GDS and the path resistances of its drawn buses, both from the sizes in cells/
layout: build/layout/pa_core.gds

build/layout/pa_core.gds: layout/draw_core.py cells/power_stage.sp cells/bank_primary.sp cells/bank_secondary.sp
	$(PYTHON) layout/draw_core.py --out $@ --paths cells/pa_core_paths.sp

# Magic's extraction through signoff, its fingers merged back into the schematic's devices
extract: build/layout/pa_core_merged.spice

build/layout/pa_core_merged.spice: build/layout/pa_core.gds scripts/merge_fingers.py
	signoff extract signoff/pa_core.toml pa_core
	$(PYTHON) scripts/merge_fingers.py build/extracted/pa_core.spice --out $@

# the committed picture of the core
layout-picture: build/layout/pa_core.gds
	$(PYTHON) layout/plot_layout.py --gds $< --out doc/layout.png

test:
	$(PYTHON) -m pytest -q tests

signoff: layout
	signoff run -j 1 signoff/pa_core.toml
	signoff run signoff/stepload_pa.toml

# method checks of the drive bench at tt, outside CI; results go to doc/design_notes.rst
drive-checks:
	$(PYTHON) scripts/drive_checks.py --corner tt --dir build/checks/tt

# power split at the full-power P1dB, tt and ss_hot, on the schematic and on the extracted core, outside CI;
# results go to doc/design_notes.rst; the four runs go side by side on four cores
EFFICIENCY = $(PYTHON) scripts/efficiency.py
CORE = build/layout/pa_core_merged.spice
efficiency: $(CORE)
	mkdir -p build/efficiency
	$(EFFICIENCY) --corner tt --dir build/efficiency/schematic/tt > build/efficiency/schematic-tt.txt & a=$$!; \
	$(EFFICIENCY) --corner ss_hot --dir build/efficiency/schematic/ss_hot > build/efficiency/schematic-ss_hot.txt & b=$$!; \
	$(EFFICIENCY) --corner tt --core $(CORE) --dir build/efficiency/extracted/tt > build/efficiency/extracted-tt.txt & c=$$!; \
	$(EFFICIENCY) --corner ss_hot --core $(CORE) --dir build/efficiency/extracted/ss_hot > build/efficiency/extracted-ss_hot.txt & d=$$!; \
	fail=0; for pid in $$a $$b $$c $$d; do wait $$pid || fail=1; done; \
	for run in schematic-tt schematic-ss_hot extracted-tt extracted-ss_hot; do echo "== $$run"; cat build/efficiency/$$run.txt; done; \
	exit $$fail

# every bench at the crossings of the specification's ranges, outside CI; results in build/crossings/results.csv
crossings:
	$(PYTHON) scripts/crossings.py --dir build/crossings

# plots for the README from the last whole sign-off run; needs matplotlib
plots:
	$(PYTHON) scripts/plot_curves.py --corner tt --out doc

clean:
	rm -rf build

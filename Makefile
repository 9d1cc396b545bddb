PYTHON ?= python3
PIP = $(PYTHON) -m pip install --quiet --disable-pip-version-check

.PHONY: setup all tables model layout extract parasitics layout-picture test signoff drive-checks efficiency load-states rating-drive crossings loadpull plots clean

all: tables model layout extract

# python packages of the build, the tests and the plots
setup:
	$(PIP) numpy pytest gdstk klayout matplotlib

tables: build/gmid/sg13_lv_nmos_l130n.csv

build/gmid/sg13_lv_nmos_l130n.csv: scripts/gmid.py scripts/pameas/spice.py
	$(PYTHON) scripts/gmid.py --out build/gmid

# the behavioural model, for the model bench
model: build/model/stepload_pa.osdi

build/model/stepload_pa.osdi: model/stepload_pa.va
	mkdir -p build/model
	openvaf $< -o $@

# pa_core's GDS and the path resistances of its drawn buses, both from the sizes in cells/
layout: build/layout/pa_core.gds

build/layout/pa_core.gds: layout/draw_core.py cells/power_stage.sp cells/bank_primary.sp cells/bank_secondary.sp
	$(PYTHON) layout/draw_core.py --out $@ --paths cells/pa_core_paths.sp

# Magic's extraction through signoff, its fingers merged back into the schematic's devices and their copies into
# one instance each
extract: build/layout/pa_core_merged.spice

build/layout/pa_core_merged.spice: build/layout/pa_core.gds scripts/merge_fingers.py
	signoff extract signoff/pa_core.toml pa_core
	$(PYTHON) scripts/merge_fingers.py build/extracted/pa_core.spice --out $@

# wiring capacitance of the gate, cascode source and drain nets against the layout's targets
parasitics: build/layout/pa_core_merged.spice
	$(PYTHON) scripts/parasitics.py $<

# the committed picture of the core
layout-picture: build/layout/pa_core.gds
	$(PYTHON) layout/plot_layout.py --gds $< --out doc/layout.png

test:
	$(PIP) numpy pytest
	$(PYTHON) -m pytest -q tests

signoff: layout
	signoff run -j 1 signoff/pa_core.toml
	signoff run signoff/stepload_pa.toml

# method checks of the drive bench at tt, outside CI; results go to doc/design_notes.rst
drive-checks:
	$(PYTHON) scripts/drive_checks.py --corner tt --dir build/checks/tt

# power split element by element at the full-power P1dB and at the back-off state's point 4 dB below it, tt and
# ss_hot on the extracted core, outside CI; results go to doc/design_notes.rst; each run takes two cores
EFFICIENCY = $(PYTHON) scripts/efficiency.py
CORE = build/layout/pa_core_merged.spice
efficiency: $(CORE)
	mkdir -p build/efficiency
	$(EFFICIENCY) --corner tt --core $(CORE) --dir build/efficiency/tt > build/efficiency/tt.txt & a=$$!; \
	$(EFFICIENCY) --corner ss_hot --core $(CORE) --dir build/efficiency/ss_hot > build/efficiency/ss_hot.txt & b=$$!; \
	fail=0; for pid in $$a $$b; do wait $$pid || fail=1; done; \
	for run in tt ss_hot; do echo "== $$run"; cat build/efficiency/$$run.txt; done; \
	exit $$fail

# both load states with the bias held at FF's currents, so the PAE gain of the loads alone, outside CI;
# tt and ss_hot on the extracted core side by side; results go to doc/datasheet.rst
LOAD_STATES = $(PYTHON) scripts/load_states.py
load-states: $(CORE)
	mkdir -p build/load_states
	$(LOAD_STATES) --corner tt --core $(CORE) --dir build/load_states/tt > build/load_states/tt.txt & a=$$!; \
	$(LOAD_STATES) --corner ss_hot --core $(CORE) --dir build/load_states/ss_hot > build/load_states/ss_hot.txt & b=$$!; \
	fail=0; for pid in $$a $$b; do wait $$pid || fail=1; done; \
	for run in tt ss_hot; do echo "== $$run"; cat build/load_states/$$run.txt; done; \
	exit $$fail

# largest drive that keeps every device within its rating, every corner on the extracted core, two corners
# at a time, outside CI; results go to doc/datasheet.rst
rating-drive: $(CORE)
	mkdir -p build/rating_drive
	$(PYTHON) scripts/rating_drive.py --core $(CORE) --dir build/rating_drive > build/rating_drive/summary.txt; \
	status=$$?; cat build/rating_drive/summary.txt; exit $$status

# every bench at the crossings of the specification's ranges, outside CI; results in build/crossings/results.csv
crossings:
	$(PYTHON) scripts/crossings.py --dir build/crossings

# load-pull map of the extracted core in both states at every corner, the network model over its parameter range, the
# network chosen from the two and its figures from sweeps at its own loads at tt and ff_hot, outside CI; four ngspice
# runs at once, about 5 CPU-hours and 75 minutes; results go to doc/design_notes.rst, and doc/loadpull.png needs
# matplotlib
LOADPULL = $(PYTHON) scripts/loadpull.py --core $(CORE) --dir build/runs/loadpull --jobs 4
loadpull: $(CORE)
	mkdir -p build/runs/loadpull
	{ $(LOADPULL) all && $(LOADPULL) verify --corners tt,ff_hot; } > build/runs/loadpull/summary.txt; \
	status=$$?; cat build/runs/loadpull/summary.txt; test $$status -eq 0 || exit $$status; \
	$(PYTHON) scripts/plot_loadpull.py --dir build/runs/loadpull --out doc/loadpull.png

# plots for the README from the last whole sign-off run; needs matplotlib
plots:
	$(PYTHON) scripts/plot_curves.py --corner tt --out doc

clean:
	rm -rf build

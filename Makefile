# ONALT: the tile's main job and its tests.
#   make sim    the 16-search pattern on the whole tile at typical; prints the keys and match vectors,
#               then the figures (make sim CASE=tests/cases/other.case runs another table)
#   make test   pytest, then the project's sign-off (signoff run signoff/onalt.toml)
#   make datasheet VALUES=build/signoff/onalt/spec/values.csv RUN="CI run of abc1234"
#               the datasheet's results tables from a sign-off run (tools/datasheet_table.py)
#   make plots  the datasheet's PNG plots from bench runs (matplotlib in a venv under build/)
# signoff is a tool the project needs (installed on the machine); only SIGNOFF PASS is signed off.

PYTHON ?= python3
# Runs at once of each configuration (design notes, CI time). signoff starts the runs of onalt.toml in
# the order of its rows, N at a time: the five pattern runs (2.9 GB each, 22 to 24 min at -j 6 in the
# CI run of af8cb28, 14 to 15 min in that of 19dea46) first, then the searches (2.7 GB), then the five
# leakage runs (one tile, 2.9 GB each, 8 min; 5 to 6 min), the snm samples, the model bench (a tile copy, 2.7 GB, 2 to 3 min)
# and the model_leakage bench (1.6 GB). At -j 6 the five patterns go in one wave beside the searches
# and the first leakage runs: at most six tile runs at once, about 17 to 19 GB, and the segment's runs
# (0.7 GB each) beside them, on a machine of 24.7 GB with no swap. The planted faults' reruns then get 6 // 3 = 2 cores each.
SIGNOFF_JOBS ?= 6
SIGNOFF_SEGMENT_JOBS ?= 2
IVERILOG ?= iverilog
VVP_DIR := build/vvp
RTL := rtl/tcam_seq.sv

# The pattern's case, and what make writes from it for the bench: the program memory that the
# stimulus reads (its whole path is compiled into the stimulus) and the tile's .ic start state.
CASE ?= tests/cases/lpm4.case
PATTERN_DIR := build/pattern
PROGRAM_MEM := $(abspath $(PATTERN_DIR)/program.mem)
PATTERN_LOG := build/signoff/onalt.sim.pattern/spec/pattern/tt/run.log

.PHONY: all vvp program tile ic gds sim crossings test pytest signoff datasheet plots plot-search plot-leakage plot-layout clean

all: vvp program gds

# The d_cosim stimulus of benches/pattern.sp, compiled for Icarus.
vvp: $(VVP_DIR)/pattern_tb.vvp

$(VVP_DIR)/pattern_tb.vvp: benches/pattern_tb.sv $(RTL)
	@mkdir -p $(VVP_DIR)
	$(IVERILOG) -g2012 -DPROGRAM_MEM='"$(PROGRAM_MEM)"' -o $@ benches/pattern_tb.sv $(RTL)

# Written on every call, so that CASE always takes effect.
program:
	$(PYTHON) tools/tcam_table.py mem --case $(CASE) -o $(PATTERN_DIR)/program.mem
	$(PYTHON) tools/tcam_table.py ic --case $(CASE) --inst xt --state initial --mode on -o $(PATTERN_DIR)/initial_ic.spice

# The tile netlist is generated (and committed); this target rewrites it.
tile:
	$(PYTHON) tools/gen_tile.py

# The table's .ic files and forcing sources for the benches that hold the table (search, leakage,
# the model), generated into build/ic/ on every call (under a second) and never committed.
IC_CASE := tests/cases/lpm4.case
IC_DIR := build/ic
ic:
	@mkdir -p $(IC_DIR)
	$(PYTHON) tools/tcam_table.py ic --case $(IC_CASE) --inst xt --state final --mode on -o $(IC_DIR)/lpm4_final_on_xt.spice
	$(PYTHON) tools/tcam_table.py ic --case $(IC_CASE) --inst xt --state final --mode off -o $(IC_DIR)/lpm4_final_off_xt.spice
	$(PYTHON) tools/tcam_table.py ic --case $(IC_CASE) --inst xt --state initial --mode on -o $(IC_DIR)/lpm4_initial_on_xt.spice
	$(PYTHON) tools/ic_push.py $(IC_DIR)/lpm4_final_on_xt.spice -o $(IC_DIR)/lpm4_final_push_xt.spice
	$(PYTHON) tools/ic_push.py $(IC_DIR)/lpm4_final_off_xt.spice --tag xr --check-only -o $(IC_DIR)/lpm4_leak_check_xr.spice

# The drawn segment: layout/tcam_segment.py (klayout.db) writes its GDS, which is never committed.
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
gds: build/gds/tcam_segment.gds

build/gds/tcam_segment.gds: layout/tcam_segment.py
	@mkdir -p build/gds
	$(KLAYOUT_PYTHON) layout/tcam_segment.py -o $@

# The main job: the pattern at typical, then each search's key, expected and sampled match vector
# (from the stimulus, in the run's log), then the figures. It builds all that the bench reads: the
# stimulus, the case's program and start state, and the drawn segment's GDS, which signoff extracts
# for the tile (design review R16).
sim: vvp program ic gds
	@mkdir -p $(PATTERN_DIR)
	signoff sim signoff/onalt.toml pattern --corner tt > $(PATTERN_DIR)/sim_tt.log 2>&1 || { cat $(PATTERN_DIR)/sim_tt.log; exit 1; }
	@grep -E '^(pattern:|search |write )' $(PATTERN_LOG) || { echo "make sim: no search lines in $(PATTERN_LOG)"; exit 1; }
	@cat $(PATTERN_DIR)/sim_tt.log

# Outside CI: the stack, sense and search benches at the crossings of supply and temperature that the
# corners do not hold (benches/crossings/onalt_crossings.toml, the project's limits); prints every
# run's figures and each row, met or missed.
CROSSINGS := benches/crossings/onalt_crossings.toml
crossings: ic gds
	signoff sim -j 3 $(CROSSINGS) stack sense search

pytest: ic
	$(PYTHON) -m pytest -q tests

# Both configurations run side by side, the long one (onalt.toml) first; the segment's output is held
# in build/signoff/tcam_segment.out and printed after onalt.toml's. The target fails if either does.
signoff: vvp program ic gds
	@mkdir -p build/signoff
	rc=0; \
	signoff run -j $(SIGNOFF_SEGMENT_JOBS) signoff/tcam_segment.toml > build/signoff/tcam_segment.out 2>&1 & seg=$$!; \
	signoff run -j $(SIGNOFF_JOBS) signoff/onalt.toml || rc=1; \
	wait $$seg || rc=1; \
	cat build/signoff/tcam_segment.out; \
	exit $$rc

test: pytest signoff

# The datasheet's results tables (doc/datasheet.md, between its marker lines) from one sign-off run:
# its spec/values.csv for the rows and its benches' logs beside it for the other figures. RUN names
# the run in the tables, e.g. RUN="CI run of abc1234".
VALUES ?= build/signoff/onalt/spec/values.csv
RUN ?=
DATASHEET ?= doc/datasheet.md
datasheet:
	@test -n "$(RUN)" || { echo 'make datasheet: say which run made $(VALUES): RUN="CI run of abc1234"'; exit 1; }
	$(PYTHON) tools/datasheet_table.py $(VALUES) --run "$(RUN)" --datasheet $(DATASHEET)

# The datasheet's plots, each drawn by its script from a bench run (never by CI): matplotlib in a
# venv under build/. PLOT_RUN names the run on each plot. SEARCH_WAVES is the search bench's
# waveform file (`signoff sim signoff/onalt.toml search --corner tt`); VALUES a sign-off run's
# values.csv with model_leakage's logs at the five corners beside it; the layout plot draws the GDS
# of `make gds`.
PLOT_VENV := build/plot-venv
PLOT_PY := $(PLOT_VENV)/bin/python
SEARCH_WAVES ?= build/signoff/onalt.sim.search/spec/search/tt/search_waves.txt
PLOT_RUN ?=

$(PLOT_PY):
	$(PYTHON) -m venv $(PLOT_VENV)
	$(PLOT_PY) -m pip install -q matplotlib

plots: plot-search plot-leakage plot-layout

plot-search: $(PLOT_PY)
	@test -n "$(PLOT_RUN)" || { echo 'make $@: say which run wrote $(SEARCH_WAVES): PLOT_RUN="..."'; exit 1; }
	$(PLOT_PY) tools/plot_search.py $(SEARCH_WAVES) --run "$(PLOT_RUN)" -o doc/search_waveforms.png

plot-leakage: $(PLOT_PY)
	@test -n "$(PLOT_RUN)" || { echo 'make $@: say which run wrote $(VALUES): PLOT_RUN="..."'; exit 1; }
	$(PLOT_PY) tools/plot_leakage.py $(VALUES) --run "$(PLOT_RUN)" -o doc/leakage_by_mode.png

plot-layout: gds
	$(KLAYOUT_PYTHON) tools/segment_png.py build/gds/tcam_segment.gds -o doc/tcam_segment_layout.png

clean:
	rm -rf build

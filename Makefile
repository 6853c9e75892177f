# ONALT: the tile's main job and its tests.
#   make sim    the 16-search pattern on the whole tile at typical; prints the keys and match vectors
#   make test   pytest, then the project's sign-off (signoff run signoff/onalt.toml)
# signoff is a tool the project needs (installed on the machine); only SIGNOFF PASS is signed off.

PYTHON ?= python3
IVERILOG ?= iverilog
VVP_DIR := build/vvp
RTL := rtl/tcam_seq.sv

.PHONY: all vvp tile ic sim test pytest signoff clean

all: vvp

# The d_cosim benches (not written yet) will load compiled Icarus images from build/vvp.
vvp: $(VVP_DIR)/pattern_tb.vvp $(VVP_DIR)/search_tb.vvp

$(VVP_DIR)/%.vvp: benches/%.sv $(RTL)
	@mkdir -p $(VVP_DIR)
	$(IVERILOG) -g2012 -o $@ $< $(RTL)

# The tile netlist is generated (and committed); this target rewrites it.
tile:
	$(PYTHON) tools/gen_tile.py

# The table's .ic files are generated (and committed); this target rewrites them.
IC_CASE := tests/cases/lpm4.case
ic:
	$(PYTHON) tools/tcam_table.py ic --case $(IC_CASE) --inst xt --state final --mode on -o benches/ic/lpm4_final_on_xt.spice
	$(PYTHON) tools/tcam_table.py ic --case $(IC_CASE) --inst xr --state final --mode off -o benches/ic/lpm4_final_off_xr.spice
	$(PYTHON) tools/tcam_table.py ic --case $(IC_CASE) --inst xt --state initial --mode on -o benches/ic/lpm4_initial_on_xt.spice

# The main job. benches/pattern.sp is not written yet, so this target fails until it is.
sim: vvp
	signoff sim signoff/onalt.toml pattern --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/onalt.toml

test: pytest signoff

clean:
	rm -rf build

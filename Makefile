# torgm build and checks
PYTHON ?= python3
PYTHON_EXE ?= python3
SIGNOFF ?= signoff
CORNER ?= tt_1p20V_27C
JOBS ?= 2
export PDK ?= ihp-sg13g2
export TMPDIR ?= /tmp

.PHONY: all deps logic gds array_png filter gmid review crossings check test signoff pending clean

all: logic

# controller through the stock OpenROAD flow, its routed netlist finished as
# a SPICE subcircuit, and the testmode deck's co-simulated controller with
# the top that runs it
logic: build/torgm_ctrl.spice build/torgm_ctrl_cosim.vvp build/torgm_testmode.spice

STDCELL_VERILOG = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
ROUTED = build/flow/torgm_ctrl_routed.v

# The flow's log is long, so it goes to build/flow.log and its tail is shown on failure.
$(ROUTED): rtl/torgm_ctrl.sv flow/run.sh flow/config.mk flow/constraint.sdc \
  flow/post_cts.tcl flow/make_tracks.tcl flow/fastroute.tcl
	mkdir -p build
	NUM_CORES=$(JOBS) flow/run.sh > build/flow.log 2>&1 || { tail -40 build/flow.log; exit 1; }

build/torgm_ctrl.json: $(ROUTED) scripts/torgm_ctrl_routed.tcl
	yosys -q -c scripts/torgm_ctrl_routed.tcl -l build/torgm_ctrl.yosys.log

build/torgm_ctrl.spice: build/torgm_ctrl.json scripts/finish_netlist.py
	$(PYTHON) scripts/finish_netlist.py build/torgm_ctrl.json -o $@

# Icarus reports every edge-sensitive specify path of the kit's cells, which
# it ignores, so its messages go to a log that is shown only on failure.
build/torgm_ctrl_cosim.vvp: benches/torgm_ctrl_cosim.v $(ROUTED)
	iverilog -g2012 -s torgm_ctrl_cosim -o $@ $^ \
	  $(STDCELL_VERILOG)/sg13g2_udp.v $(STDCELL_VERILOG)/sg13g2_stdcell.v \
	  2> build/torgm_ctrl_cosim.log || { cat build/torgm_ctrl_cosim.log; rm -f $@; exit 1; }

build/torgm_testmode.spice: circuit/torgm.spice scripts/testmode_top.py
	mkdir -p build
	$(PYTHON) scripts/testmode_top.py circuit/torgm.spice -o $@

# drawn unit array
gds: build/gds/gm_array.gds

build/gds/gm_array.gds: layout/gm_array.py
	mkdir -p build/gds
	$(PYTHON) layout/gm_array.py $@

# picture of the drawn array for the notes, with KLayout's Python module (not run in CI)
array_png: build/gds/gm_array.gds
	$(PYTHON_EXE) layout/array_png.py $< doc/gm_array.png

# Python packages of the layout, measurement scripts and tests
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest gdstk

# the filter at the typical corner, cutoff and Q at each code
filter: deps logic gds
	$(SIGNOFF) sim signoff/torgm.toml ac --corner $(CORNER)

# gm/ID tables of the kit's lv devices, for hand sizing
gmid:
	mkdir -p build/gmid
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/gmid/
	cd build/gmid && ngspice -b $(CURDIR)/sizing/gmid.sp > gmid.log

# design-review runs: unit figures at each corner, the unit-gm spread at ss,
# and operating points at both slow corners
review: logic gds
	$(SIGNOFF) sim signoff/torgm.toml unit --corner tt_1p20V_27C,ss_1p08V_m40C,ff_1p32V_85C,ss_1p08V_85C,ff_1p32V_m40C --samples 0 -j $(JOBS)
	$(SIGNOFF) sim signoff/torgm.toml unit --corner ss_1p08V_m40C --samples 40
	$(SIGNOFF) sim signoff/torgm.toml oppoint --corner ss_1p08V_m40C,ss_1p08V_85C -j $(JOBS) --out build/signoff/review_oppoint

# each block's shortest bench once at the crossings outside CI's corners,
# every figure kept in build/signoff/crossings.txt and the locked rows in
# the run's spec/table.md
CROSSINGS = ff_1p08V_85C,ss_1p20V_85C_bcs,ff_1p32V_m40C_wcs
crossings: logic gds
	$(SIGNOFF) validate review/crossings.toml
	mkdir -p build/signoff
	@status=0; $(SIGNOFF) sim review/crossings.toml unit cmfb follower ac startup \
	  --corner $(CROSSINGS) -j $(JOBS) --out build/signoff/crossings \
	  > build/signoff/crossings.txt 2>&1 || status=1; \
	cat build/signoff/crossings.txt; exit $$status

# everything CI runs: build, the project's own tests, then sign-off
check: deps logic test signoff pending

test:
	$(PYTHON) -m pytest -q tests

signoff: logic gds
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

clean:
	rm -rf build

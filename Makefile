# torgm build and checks
PYTHON ?= python3
PYTHON_EXE ?= python3
SIGNOFF ?= signoff
CORNER ?= tt_1p20V_27C
JOBS ?= 2
export PDK ?= ihp-sg13g2
export TMPDIR ?= /tmp

.PHONY: all deps logic logic_bench model_sweep gds array_png filter gmid review crossings check test signoff pending clean

all: logic

# controller through the stock OpenROAD flow, its routed netlist finished as
# a SPICE subcircuit, the co-simulated controller with the top that runs it
# (testmode and calibration decks), the top on the controller's normal-mode
# stand-in (decks that hold the clock low) and that top with its trim on ports
logic: build/torgm_ctrl.spice build/torgm_ctrl_cosim.vvp build/torgm_cosim.spice build/torgm_static.spice \
  build/torgm_trimmed.spice

STDCELL_VERILOG = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
ROUTED = build/flow/torgm_ctrl_routed.v

# The flow's log is long, so it goes to build/flow.log and its tail is shown on failure.
# It runs before any simulation, so it takes eight threads: 146 s in place
# of 196 s, with the same routed netlist as with two.
FLOW_JOBS ?= 8
$(ROUTED): rtl/torgm_ctrl.sv flow/run.sh flow/config.mk flow/constraint.sdc \
  flow/post_cts.tcl flow/make_tracks.tcl flow/fastroute.tcl
	mkdir -p build
	NUM_CORES=$(FLOW_JOBS) flow/run.sh > build/flow.log 2>&1 || { tail -40 build/flow.log; exit 1; }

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

build/torgm_cosim.spice build/torgm_static.spice build/torgm_trimmed.spice: build/torgm_%.spice: circuit/torgm.spice scripts/bench_tops.py
	mkdir -p build
	$(PYTHON) scripts/bench_tops.py $* circuit/torgm.spice -o $@

# controller benches in Icarus and Verilator, on the RTL and on LOGIC_NETLIST
LOGIC_NETLIST ?= $(ROUTED)

logic_bench: $(LOGIC_NETLIST)
	$(PYTHON) benches/logic/run.py --netlist $(LOGIC_NETLIST)

# drawn unit array
gds: build/gds/gm_array.gds

build/gds/gm_array.gds: layout/gm_array.py
	mkdir -p build/gds
	$(PYTHON) layout/gm_array.py $@

# picture of the drawn array for the notes, with KLayout's Python module (not run in CI)
array_png: build/gds/gm_array.gds
	$(PYTHON_EXE) layout/array_png.py $< doc/gm_array.png

# Python packages of the layout, measurement scripts and tests (pytest-xdist
# spreads the tests over the cores: 13 s in place of 42 s)
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest pytest-xdist gdstk

# the filter at one corner (typical unless CORNER is given), ending with the
# ac bench's own table of cutoff and Q at each code
FILTER_RUN = build/signoff/filter
FILTER_TABLE = $(FILTER_RUN)/spec/ac/$(CORNER)/filter_table.txt

filter: deps logic gds
	rm -f $(FILTER_TABLE)
	$(SIGNOFF) sim signoff/torgm.toml ac --corner $(CORNER) --out $(FILTER_RUN)
	@echo
	@echo "Cutoff and Q at every code at $(CORNER), on the extracted gm_array, the routed"
	@echo "controller and the other blocks' schematics"
	@echo "Run: signoff sim signoff/torgm.toml ac --corner $(CORNER), in $(dir $(FILTER_TABLE))"
	@awk 'NR == 1 { print; next } \
	  NR == 2 { printf "%4s %11s %9s %9s %7s\n", $$1, $$2, $$3, $$4, $$5; next } \
	  { printf "%4d %11.1f %9.4f %+9.2f %7.4f\n", $$1, $$2, $$3, $$4, $$5 }' $(FILTER_TABLE)

# gm/ID tables of the kit's lv devices, for hand sizing
gmid:
	mkdir -p build/gmid
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/gmid/
	cd build/gmid && ngspice -b $(CURDIR)/sizing/gmid.sp > gmid.log

# design-review runs: unit figures at each corner, the unit-gm spread at ss,
# operating points at both slow corners, and at the slow and hot one again
# with the largest trim code
review: logic gds
	$(SIGNOFF) sim signoff/torgm.toml unit --corner tt_1p20V_27C,ss_1p08V_m40C,ff_1p32V_85C,ss_1p08V_85C,ff_1p32V_m40C --samples 0 -j $(JOBS)
	$(SIGNOFF) sim signoff/torgm.toml unit --corner ss_1p08V_m40C --samples 40
	$(SIGNOFF) sim signoff/torgm.toml oppoint --corner ss_1p08V_m40C,ss_1p08V_85C -j $(JOBS) --out build/signoff/review_oppoint
	$(SIGNOFF) sim signoff/torgm.toml oppoint --corner ss_1p08V_85C --at trim=31 --out build/signoff/review_oppoint_trim31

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

# the model alone over process, supply and temperature, 27 points; the
# table goes to doc/model_sweep_table.rst
review/model_sweep.toml: scripts/model_sweep.py
	$(PYTHON) scripts/model_sweep.py corners $@

model_sweep: logic gds review/model_sweep.toml
	$(SIGNOFF) sim review/model_sweep.toml model_sweep --corner $$($(PYTHON) scripts/model_sweep.py list) \
	  -j $(JOBS) --out build/signoff/model_sweep
	$(PYTHON) scripts/model_sweep.py table build/signoff/model_sweep doc/model_sweep_table.rst

# Long sweeps for the datasheet, outside CI. Each keeps signoff's output and
# its command in doc/sweeps/NAME.txt and writes doc/sweeps/NAME.rst from the
# run's folder; NAME_plot draws doc/sweeps/NAME.png from the same folder and
# needs make plotdeps first.
.PHONY: plotdeps sweeps sweep_plots hd3_sweep hd3_plot testmode_sweep testmode_plot \
	ac_sweep ac_plot noise_sweep noise_plot

HD3_VPP = 0.05,0.1,0.15,0.2,0.25,0.3,0.35,0.4
FIVE_CORNERS = tt_1p20V_27C,ss_1p08V_m40C,ff_1p32V_85C,ss_1p08V_85C,ff_1p32V_m40C
SWEEP_SIM = scripts/record.sh doc/sweeps/$@.txt $(SIGNOFF) sim signoff/torgm.toml
HD3_RUN = hd3 build/signoff/hd3_sweep --corner tt_1p20V_27C --amplitudes $(HD3_VPP)
TESTMODE_RUN = testmode build/signoff/testmode_sweep --corner ss_1p08V_m40C --samples 40
AC_RUN = ac build/signoff/ac_sweep --corners $(FIVE_CORNERS)
NOISE_RUN = noise build/signoff/noise_sweep --corner tt_1p20V_27C

plotdeps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib

sweeps: hd3_sweep testmode_sweep ac_sweep noise_sweep

sweep_plots: hd3_plot testmode_plot ac_plot noise_plot

# The table is written even when signoff reports a failed run, so that a miss
# stands in the table as well as in the record; the target still fails.
hd3_sweep: logic gds
	@status=0; $(SWEEP_SIM) hd3 --corner tt_1p20V_27C --at vpp=$(HD3_VPP) -j $(JOBS) \
	  --out build/signoff/hd3_sweep || status=1; \
	$(PYTHON) scripts/sweeps.py $(HD3_RUN) --table doc/sweeps/hd3.rst || status=1; exit $$status

testmode_sweep: logic gds
	@status=0; $(SWEEP_SIM) testmode --corner ss_1p08V_m40C --samples 40 -j $(JOBS) \
	  --out build/signoff/testmode_sweep || status=1; \
	$(PYTHON) scripts/sweeps.py $(TESTMODE_RUN) --table doc/sweeps/testmode.rst \
	  --csv doc/sweeps/testmode_gains.csv || status=1; exit $$status

ac_sweep: logic gds
	@status=0; $(SWEEP_SIM) ac --corner $(FIVE_CORNERS) -j $(JOBS) \
	  --out build/signoff/ac_sweep || status=1; \
	$(PYTHON) scripts/sweeps.py $(AC_RUN) --table doc/sweeps/ac.rst || status=1; exit $$status

noise_sweep: logic gds
	@status=0; $(SWEEP_SIM) noise --corner tt_1p20V_27C --out build/signoff/noise_sweep || status=1; \
	$(PYTHON) scripts/sweeps.py $(NOISE_RUN) --table doc/sweeps/noise.rst || status=1; exit $$status

hd3_plot:
	$(PYTHON) scripts/sweeps.py $(HD3_RUN) --plot doc/sweeps/hd3.png

testmode_plot:
	$(PYTHON) scripts/sweeps.py $(TESTMODE_RUN) --plot doc/sweeps/testmode.png

ac_plot:
	$(PYTHON) scripts/sweeps.py $(AC_RUN) --plot doc/sweeps/ac.png

noise_plot:
	$(PYTHON) scripts/sweeps.py $(NOISE_RUN) --plot doc/sweeps/noise.png

# everything CI runs: build, the project's own tests, then sign-off
check: deps logic test signoff pending

test:
	$(PYTHON) -m pytest -q -n 8 tests

signoff: logic gds
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

clean:
	rm -rf build

# torgm build and checks
PYTHON ?= python3
SIGNOFF ?= signoff
CORNER ?= tt_1p20V_27C
JOBS ?= 2
export PDK ?= ihp-sg13g2
export TMPDIR ?= /tmp

.PHONY: all deps logic filter gmid review crossings check test signoff pending clean

all: logic

# controller as kit standard cells, finished as a SPICE subcircuit
logic: build/torgm_ctrl.spice

build/torgm_ctrl.spice: rtl/torgm_ctrl.sv scripts/torgm_ctrl_synth.tcl scripts/finish_netlist.py
	mkdir -p build
	yosys -q -c scripts/torgm_ctrl_synth.tcl -l build/torgm_ctrl.yosys.log
	$(PYTHON) scripts/finish_netlist.py build/torgm_ctrl.json -o $@

# Python packages of the measurement scripts and tests
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest

# the filter at the typical corner, cutoff and Q at each code
filter: deps logic
	$(SIGNOFF) sim signoff/torgm.toml ac --corner $(CORNER)

# gm/ID tables of the kit's lv devices, for hand sizing
gmid:
	mkdir -p build/gmid
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/gmid/
	cd build/gmid && ngspice -b $(CURDIR)/sizing/gmid.sp > gmid.log

# design-review runs: unit figures at each corner, the unit-gm spread at ss,
# and operating points at both slow corners
review: logic
	$(SIGNOFF) sim signoff/torgm.toml unit --corner tt_1p20V_27C,ss_1p08V_m40C,ff_1p32V_85C --samples 0
	$(SIGNOFF) sim signoff/torgm.toml unit --corner ss_1p08V_m40C --samples 40
	$(SIGNOFF) sim signoff/torgm.toml oppoint --corner ss_1p08V_m40C,ss_1p08V_85C -j $(JOBS) --out build/signoff/review_oppoint

# each block's shortest bench once at the crossings outside CI's corners,
# every figure kept in build/signoff/crossings.txt and the locked rows in
# the run's spec/table.md
CROSSINGS = ff_1p08V_85C,ss_1p20V_85C_bcs,ff_1p32V_m40C_wcs
crossings: logic
	$(SIGNOFF) validate review/crossings.toml
	@status=0; $(SIGNOFF) sim review/crossings.toml unit cmfb follower ac startup \
	  --corner $(CROSSINGS) -j $(JOBS) --out build/signoff/crossings \
	  > build/signoff/crossings.txt 2>&1 || status=1; \
	cat build/signoff/crossings.txt; exit $$status

# everything CI runs: build, the project's own tests, then sign-off
check: deps logic test signoff pending

test:
	$(PYTHON) -m pytest -q tests

signoff: logic
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

clean:
	rm -rf build

calibration run: the start-up search from cal_en, controller co-simulated
.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuit/biquad.spice
.include @ROOT@/build/torgm_cosim.spice
@COSIM@
.include @PDK_ROOT@/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supply, bias, code 3 and loads; the clock runs inside the co-simulated
* controller and the clock pin is held low
.param clocked=0 code=3
.include @ROOT@/benches/torgm_env.spice

* the signal input idle at 0.7 V from 1 kOhm a side
vsp sp 0 dc 0.7
vsn sn 0 dc 0.7
rsp sp inp 1k
rsn sn inn 1k
vten tens 0 0
rten tens test_en 1k

* cal_en rises at 0.3 us, after two clock edges with it low
vcal cals 0 pulse(0 {vdd} 0.3u 1n 1n 1 2)
rcal cals cal_en 1k

xdut inp inn outp outn ibias clk code0 code1 code2 test_en cal_en cal_done vdd 0 torgm

* ngspice's default reltol, KLU and a looser truncation check, as in the
* other whole-circuit transients, with a charge tolerance of 1e-13 C. At
* ngspice's 1e-14 C every stimulus edge took twice the points, and steps
* rejected after a clock edge sent the co-simulated controller back in time,
* which its Icarus interface reports as an error and cannot undo. At tt both
* made the same decisions and found trim 15, node 2 at the strobes within
* 0.25 mV; 1e-12 C moved it by about 1.1 mV and changed a decision.
* The operating point starts with gmin stepping, as in the AC decks.
.option reltol=1e-3 klu trtol=20 chgtol=1e-13 noopiter gminfactor=3 itl2=12
.control
save v(cal_en) v(cal_done) v(vdd) v(xdut.n2p) v(xdut.n2n) v(xdut.strobe) v(xdut.decision)
save v(xdut.stim_p) v(xdut.cal_enable) v(xdut.trim0) v(xdut.trim1) v(xdut.trim2) v(xdut.trim3) v(xdut.trim4)
* The run ends once cal_done is high, or at @STOP@ s if it never rises.
let done_level = 0.9 * @vdd[dc]
stop when v(cal_done) > $&done_level
tran 2n @STOP@ 0 20n
rusage totiter traniter tranpoints accept rejected time
let supply = v(vdd)
let node2 = v(xdut.n2p) - v(xdut.n2n)
let strobe = v(xdut.strobe)
let decision = v(xdut.decision)
let stim = v(xdut.stim_p)
let cal = v(xdut.cal_enable)
let trim0 = v(xdut.trim0)
let trim1 = v(xdut.trim1)
let trim2 = v(xdut.trim2)
let trim3 = v(xdut.trim3)
let trim4 = v(xdut.trim4)
let enable = v(cal_en)
let done = v(cal_done)
set wr_singlescale
set wr_vecnames
wrdata calibration.txt supply enable done node2 strobe decision stim cal trim0 trim1 trim2 trim3 trim4
.endc
.end

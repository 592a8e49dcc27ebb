testmode bench: DC gain of each input and second-gyrator unit pair, read as the tester reads it
.include ../circuit/biquad.spice
.include ../build/torgm_cosim.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* The top is circuit/torgm.spice with its controller card moved to the
* co-simulated controller (build/torgm_cosim.spice, made by make logic), so
* the test mode runs on the product's own wiring of the enables.
.include torgm_ctrl_cosim.spice

* supply, bias, code 0 and loads; the clock pin is held by a DC source, as
* the clock itself runs inside the co-simulated controller
.param clocked=0 code=0
.include torgm_env.spice

* test_en rises at 0.3 us, after two clock edges with it low. The
* synchroniser passes it on the second edge after that (0.520 us), and unit
* k then holds from 0.520 us + k 8 us.
vten tens 0 pulse(0 {vdd} 0.3u 1n 1n 100u 200u)
rten tens test_en 1k
vcal cals 0 0
rcal cals cal_en 1k

* +50 mV differential in the first half of each step and -50 mV in the
* second, from 1 kOhm a side
vsp sp 0 pulse(0.675 0.725 0.5205u 10n 10n 3.99u 8u)
vsn sn 0 pulse(0.725 0.675 0.5205u 10n 10n 3.99u 8u)
rsp sp inp 1k
rsn sn inn 1k

xdut inp inn outp outn ibias clk code0 code1 code2 test_en cal_en cal_done vdd 0 torgm

* ngspice's default reltol (1e-4 read the same gains within 3e-5 at tt), with
* the calibration deck's truncation and charge tolerances: at ff, 85 C the
* default ones rejected a step after the first falling clock edge, which the
* co-simulation's Icarus interface reports as an error.
.option reltol=1e-3 trtol=20 chgtol=1e-13
* Newton from zero never converges on the whole circuit, so the operating
* point starts with gmin stepping.
.option noopiter gminfactor=3 itl2=12

.control
save v(inp) v(inn) v(outp) v(outn) v(vdd)
save v(xdut.ie0) v(xdut.ie1) v(xdut.ie2) v(xdut.ie3) v(xdut.ie4) v(xdut.ie5) v(xdut.ie6) v(xdut.ie7) v(xdut.cal_enable)
save v(xdut.pe0) v(xdut.pe1) v(xdut.pe2) v(xdut.pe3) v(xdut.pe4) v(xdut.pe5) v(xdut.pe6) v(xdut.pe7)
save v(xdut.le0) v(xdut.le1) v(xdut.le2) v(xdut.le3) v(xdut.le4) v(xdut.le5) v(xdut.le6) v(xdut.le7)
tran 100n 64.6u
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
let supply = v(vdd)
let ie0 = v(xdut.ie0)
let ie1 = v(xdut.ie1)
let ie2 = v(xdut.ie2)
let ie3 = v(xdut.ie3)
let ie4 = v(xdut.ie4)
let ie5 = v(xdut.ie5)
let ie6 = v(xdut.ie6)
let ie7 = v(xdut.ie7)
let cal = v(xdut.cal_enable)
let pe0 = v(xdut.pe0)
let pe1 = v(xdut.pe1)
let pe2 = v(xdut.pe2)
let pe3 = v(xdut.pe3)
let pe4 = v(xdut.pe4)
let pe5 = v(xdut.pe5)
let pe6 = v(xdut.pe6)
let pe7 = v(xdut.pe7)
let le0 = v(xdut.le0)
let le1 = v(xdut.le1)
let le2 = v(xdut.le2)
let le3 = v(xdut.le3)
let le4 = v(xdut.le4)
let le5 = v(xdut.le5)
let le6 = v(xdut.le6)
let le7 = v(xdut.le7)
set wr_singlescale
set wr_vecnames
wrdata testmode.txt vin vout supply ie0 ie1 ie2 ie3 ie4 ie5 ie6 ie7 cal pe0 pe1 pe2 pe3 pe4 pe5 pe6 pe7 le0 le1 le2 le3 le4 le5 le6 le7
.endc
.end

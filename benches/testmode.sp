testmode bench: DC gain of each input and second-gyrator unit pair, read as the tester reads it
.param clocked=1 code=0
.include ../circuit/biquad.spice
.include ../circuit/torgm.spice
.include torgm_env.spice

* test_en rises at 1 us. The synchroniser passes it on the second clock edge
* after that (1.1455 us), and unit k then holds from 1.1455 us + k 8 us.
vten tens 0 pulse(0 {vdd} 1u 1n 1n 100u 200u)
rten tens test_en 1k

* +50 mV differential in the first half of each step and -50 mV in the
* second, from 1 kOhm a side
vsp sp 0 pulse(0.675 0.725 1.1455u 10n 10n 3.99u 8u)
vsn sn 0 pulse(0.725 0.675 1.1455u 10n 10n 3.99u 8u)
rsp sp inp 1k
rsn sn inn 1k

xdut inp inn outp outn ibias clk code0 code1 code2 test_en vdd 0 torgm

* The controller's flops, as transistors, stop ngspice with "timestep too
* small" at counter edges under looser settings. These settings (tight
* tolerances, a 1e12 Ohm shunt on every node and a 5 ns step) ran the
* controller alone through 12 us; see the design notes.
.option reltol=1e-4 trtol=7 chgtol=1e-16 abstol=1e-13 rshunt=1e12

.control
save v(inp) v(inn) v(outp) v(outn)
tran 5n 65.2u 0 5n
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata testmode.txt vin vout
.endc
.end

function bench: code 3 in transient, a 200 kHz tone and then an 8 MHz tone
.param clocked=1 code=3
.include ../circuit/biquad.spice
.include ../circuit/torgm.spice
.include torgm_env.spice

* 100 mVpp differential tones from 1 kOhm a side: 200 kHz from the start,
* 8 MHz added at 7 us. The fits take 2 to 7 us and 8 to 13 us, and the
* 8 MHz window holds one whole 200 kHz period, so the two fits do not see
* each other. The slowest pole at code 3 has decayed within 1 us.
vsp sp mp dc 0.7 sin(0.7 25m 200k 0)
vsn sn mn dc 0.7 sin(0.7 -25m 200k 0)
vhp mp 0 sin(0 25m 8meg 7u)
vhn mn 0 sin(0 -25m 8meg 7u)
rsp sp inp 1k
rsn sn inn 1k

vten tens 0 0
rten tens test_en 1k

xdut inp inn outp outn ibias clk code0 code1 code2 test_en vdd 0 torgm

* Clock edges cost most of a transient's time points, so the transient
* decks take ngspice's default reltol and a looser truncation check.
.option reltol=1e-3 trtol=20

.control
save v(inp) v(inn) v(outp) v(outn)
tran 2n 13u 0 5n
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata function.txt vin vout
.endc
.end

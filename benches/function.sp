function bench: code 3 in transient, a 200 kHz tone and then an 8 MHz tone
.param clocked=0 code=3
.include ../circuit/biquad.spice
.include ../build/torgm_static.spice
.include torgm_ctrl_static.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include torgm_env.spice

* 100 mVpp differential tones from 1 kOhm a side: 200 kHz from the start,
* 8 MHz added at 7 us. The fits take 2 to 7 us and 8 to 10 us. The 8 MHz
* window holds under half a 200 kHz period, so its fit takes the 200 kHz
* tone alongside. The slowest pole at code 3 has decayed within 1 us.
vsp sp mp dc 0.7 sin(0.7 25m 200k 0)
vsn sn mn dc 0.7 sin(0.7 -25m 200k 0)
vhp mp 0 sin(0 25m 8meg 7u)
vhn mn 0 sin(0 -25m 8meg 7u)
rsp sp inp 1k
rsn sn inn 1k

vten tens 0 0
rten tens test_en 1k
vcal cals 0 0
rcal cals cal_en 1k

xdut inp inn outp outn ibias clk code0 code1 code2 test_en cal_en cal_done vdd 0 torgm

* The clock pin is held low and the controller is its normal-mode stand-in
* (build/torgm_static.spice), whose enables come from the code pins through
* a kit-cell decode. A running clock only toggled the clock tree and added
* half the time points. The supply bench runs the routed controller with
* the clock.
* ngspice's default reltol and a looser truncation check, as in the other
* transient decks, and KLU, which gives the same figures in less time.
.option reltol=1e-3 trtol=20 klu
* Newton from zero never converges on the whole circuit, so the operating
* point starts with gmin stepping.
.option noopiter gminfactor=3 itl2=12

.control
save v(inp) v(inn) v(outp) v(outn)
tran 2n 10u 0 5n
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata function.txt vin vout
.endc
.end

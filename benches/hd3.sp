hd3 bench: third harmonic at code 7 for 200 mVpp differential at 100 kHz
.param clocked=0 code=7
* differential input, peak to peak (make hd3_sweep sweeps it)
.param vpp=0.2
.include ../circuit/biquad.spice
.include ../build/torgm_static.spice
.include torgm_ctrl_static.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include torgm_env.spice

vsp sp 0 dc 0.7 sin(0.7 {vpp/4} 100k 0)
vsn sn 0 dc 0.7 sin(0.7 {-vpp/4} 100k 0)
rsp sp inp 1k
rsn sn inn 1k

vten tens 0 0
rten tens test_en 1k
vcal cals 0 0
rcal cals cal_en 1k

xdut inp inn outp outn ibias clk code0 code1 code2 test_en cal_en cal_done vdd 0 torgm

* fit one period after 2 us of settling
* The 50 ns step gives 200 points a period of the tone and 67 of its third
* harmonic. With 20 ns the figure was the same within 0.001 dB at
* tt_1p20V_27C and ss_1p08V_m40C.
* ngspice's default reltol and a looser truncation check, as in the other
* transient decks, and KLU. The clock is held low here.
.option reltol=1e-3 trtol=20 klu
* Newton from zero never converges on the whole circuit, so the operating
* point starts with gmin stepping.
.option noopiter gminfactor=3 itl2=12

.control
save v(outp) v(outn)
tran 5n 12u 0 50n
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata hd3.txt vout
.endc
.end

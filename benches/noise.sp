noise bench: differential output noise at code 7, 100 Hz to 4 MHz
.param clocked=0 code=7
.include ../circuit/biquad.spice
.include ../build/torgm_static.spice
.include torgm_ctrl_static.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include torgm_env.spice

vsp sp 0 dc 0.7 ac 1
vsn sn 0 dc 0.7
rsp sp inp 1k
rsn sn inn 1k

vten tens 0 0
rten tens test_en 1k
vcal cals 0 0
rcal cals cal_en 1k

xdut inp inn outp outn ibias clk code0 code1 code2 test_en cal_en cal_done vdd 0 torgm

* The clock is held low: ngspice has no periodic noise analysis, so this is
* the estimate of the filter with static logic. The 1 kOhm source
* resistors are the bench's and their noise is left in.
* The first Newton attempt from zero never converged on this circuit, so the
* operating point starts with gmin stepping.
.option noopiter gminfactor=3 itl2=12
.control
noise v(outp, outn) vsp dec 20 100 4e6
* output spectrum in V/sqrt(Hz), for the plot of make noise_sweep
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt onoise_spectrum
setplot noise2
let vn = sqrt(onoise_total^2) * 1e6
echo "vn_uv = $&vn"
.endc
.end

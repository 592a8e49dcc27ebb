bias bench: trim DAC, harmonic correction, followers' bias and calibration stimulus
* Currents are against ibias/4, the nominal current of the vbp diode and of a
* unit tail, and the follower's against ibias.
.param code=12 calon=0 enable=1 stimp=1 stimn=0

* PTAT input and the bias block under test
ib vdd ibin dc {ibias}
vim ibin ibias 0
vdd vdd 0 {vdd}
xbias ibias t0 t1 t2 t3 t4 cal vbn vbp vbn_cmfb vbnf vdd 0 bias
vt0 t0 0 {vdd*(code - 2*floor(code/2))}
vt1 t1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vt2 t2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vt3 t3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vt4 t4 0 {vdd*floor(code/16)}
vcal cal 0 {vdd*calon}

* the loads the lines see at code 3: 16 units on, the cmfb slices and followers
xload vdd dl vbp vbn vbn_cmfb vbnf 0 bias_load

* a second copy whose trim steps from 15 to 16 at 1 us, the largest carry
xstep ibstep s s s s s4 0 svbn svbp svbn_cmfb svbnf vdd 0 bias
ibs vdd ibstep dc {ibias}
vstep s 0 dc {vdd} pwl(0 {vdd} 1u {vdd} 1.00005u 0)
vstep4 s4 0 dc 0 pwl(0 0 1u 0 1.00005u {vdd})
xsload vdd sdl svbp svbn svbn_cmfb svbnf 0 bias_load

* input common mode at 0.7 V through the biquad's two 250 kOhm sense resistors
vin in 0 0.7
rinp in inp 1k
rinn in inn 1k
xrcp inp vref 0 rhigh w=0.5u l=90u
xrcn inn vref 0 rhigh w=0.5u l=90u

* calibration cell into node 1, held at the common mode
* The levels come through inverters like the controller's cells. The
* transient swaps stim_p for stim_n at 100 ns.
xcal stimp stimn vref n1p n1n vbn vbp vbp en vdd 0 cal_cell
vn1p n1p 0 0.7
vn1n n1n 0 0.7
ven ena 0 {vdd*(1-enable)}
vsp spa 0 dc {vdd*(1-stimp)} pulse(0 {vdd} 100n 50p 50p 1 2)
vsn sna 0 dc {vdd*(1-stimn)} pulse({vdd} 0 100n 50p 50p 1 2)
xinven en ena vdd 0 inverter
xinvsp stimp spa vdd 0 inverter
xinvsn stimn sna vdd 0 inverter

.subckt inverter y a vdd vss
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends inverter

* Each unit and slice is a copy of the device that mirrors the line, drain
* at its usual voltage: 16 loads and tails, the cmfb slices' 20 sinks and
* the sense tails' 56 sink widths, two follower tails.
.subckt bias_load vdd dl vbp vbn vbn_cmfb vbnf vss
xl dl vbp vdd vdd sg13_lv_pmos w=0.6u l=4u m=32
vdl dl vss 0.7
xt dt vbn vss vss sg13_lv_nmos w=3u l=8u m=16
vdt dt vss 0.3
xc dc vbn_cmfb vss vss sg13_lv_nmos w=0.75u l=8u m=76
vdc dc vss 0.3
xf df vbnf vss vss sg13_lv_nmos w=2u l=1u m=2
vdf df vss 0.5
.ends bias_load

.control
* Vectors made before the first analysis stay visible after later ones.
let current = vector(32)
let kept = vector(2)

* trim codes
let code = 0
while code < 32
  alterparam code = $&code
  reset
  op
  let current[code] = @n.xbias.xpd.nsg13_lv_pmos[ids] / i(vim) * 4
  let code = code + 1
end
let low = current[0]
let nominal = current[12]
let kept[0] = nominal
let high = current[31]
echo "trim_c0_rel = $&low"
echo "trim_c12_rel = $&nominal"
echo "trim_c31_rel = $&high"
let reach_low = low / nominal
let reach_high = high / nominal
echo "trim_reach_low = $&reach_low"
echo "trim_reach_high = $&reach_high"

* steps in LSB of the average step
let lsb = (high - low) / 31
let steps = (current[1,31] - current[0,30]) / lsb
let dnl = vecmax(abs(steps - 1))
let step_min = vecmin(steps)
echo "dnl_max_lsb = $&dnl"
echo "step_min_lsb = $&step_min"

* followers' bias at code 12
let follower = @n.xbias.xfd.nsg13_lv_nmos[ids] / i(vim)
echo "follower_rel = $&follower"

* harmonic correction at code 12
alterparam code = 12
alterparam calon = 1
reset
op
let corrected = @n.xbias.xpd.nsg13_lv_pmos[ids] / i(vim) * 4
let ratio = kept[0] / corrected
echo "cal_ratio = $&ratio"

* stimulus taps and vref, with stim_p and with stim_n
alterparam calon = 0
reset
op
let tail = -i(v.xload.vdt) / i(vim) * 4 / 16
echo "tail_c12_rel = $&tail"
let tap_high = (v(xcal.tapp) - v(vref)) * 1000
let tap_low = (v(xcal.tapn) - v(vref)) * 1000
let gate_p = (v(xcal.gp) - v(vref)) * 1000
let gate_n = (v(xcal.gn) - v(vref)) * 1000
let shift_on = (v(vref) - 0.7) * 1000
echo "tap_high_mv = $&tap_high"
echo "tap_low_mv = $&tap_low"
echo "gate_p_stimp_mv = $&gate_p"
echo "gate_n_stimp_mv = $&gate_n"
echo "vref_shift_on_mv = $&shift_on"
alterparam stimp = 0
alterparam stimn = 1
reset
op
let gate_p = (v(xcal.gp) - v(vref)) * 1000
let gate_n = (v(xcal.gn) - v(vref)) * 1000
echo "gate_p_stimn_mv = $&gate_p"
echo "gate_n_stimn_mv = $&gate_n"
alterparam stimn = 0
alterparam enable = 0
reset
op
let shift_off = (v(vref) - 0.7) * 1e6
echo "vref_shift_off_uv = $&shift_off"

* settling of the gate lines after the swap, to 1% of the step
alterparam enable = 1
alterparam stimp = 1
reset
tran 20p 200n
let line = v(xcal.gp) - v(xcal.gn)
meas tran before find line at=99n
meas tran after find line at=199n
let band = after + 0.01 * (before - after)
meas tran settled when line = band cross=last
let settle_ns = (settled - 100e-9) * 1e9
echo "gate_settle_ns = $&settle_ns"

* the trim loop's settling after the carry, to a tenth of an LSB
tran 5n 3u
let tail = -i(v.xsload.vdt) / 16
meas tran low find tail at=0.99u
meas tran high find tail at=2.99u
let band = high - 0.1 * (high - low)
meas tran rose when tail = band cross=last
let settle_us = (rose - 1e-6) * 1e6
echo "trim_settle_us = $&settle_us"
.endc
.end

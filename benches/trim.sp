trim bench: cutoff at code 3 at the trim's smallest, reset and largest codes
.param clocked=0 code=3 trim=12
.include ../circuit/biquad.spice
.include ../build/torgm_trimmed.spice
.include torgm_ctrl_static.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include torgm_env.spice
.include trim_pins.spice

* differential input at 0.7 V from 1 kOhm a side
vsp sp 0 dc 0.7 ac 0.5
vsn sn 0 dc 0.7 ac -0.5
rsp sp inp 1k
rsn sn inn 1k
vten tens 0 0
rten tens test_en 1k
vcal cals 0 0
rcal cals cal_en 1k

* The top is circuit/torgm.spice with the bias trim on ports (make logic
* writes build/torgm_trimmed.spice), so the trim comes from the bench while
* the controller's normal-mode stand-in sets the enables from the code pins.
xdut inp inn outp outn ibias clk code0 code1 code2 test_en cal_en cal_done
+ forced_trim0 forced_trim1 forced_trim2 forced_trim3 forced_trim4 vdd 0 torgm_trimmed

* reach_pct is the least of the two margins beyond the nominal 2 MHz: how far
* below it the smallest code puts the cutoff, and how far above it the
* largest does.
.option noopiter klu gminfactor=3 itl2=12
.control
save v(outp) v(outn)
let vddv = @vdd[dc]
set vddval = $&vddv
foreach t 0 12 31
  let bits = vector(5)
  let bits[0] = $t % 2
  let bits[1] = floor($t / 2) % 2
  let bits[2] = floor($t / 4) % 2
  let bits[3] = floor($t / 8) % 2
  let bits[4] = floor($t / 16)
  foreach b 0 1 2 3 4
    if bits[$b] = 1
      alter vtrim$b dc = $vddval
    else
      alter vtrim$b dc = 0
    end
  end
  ac dec 50 100e3 20e6
  let hdb = db(v(outp) - v(outn))
  let h3 = hdb[0] - 3
  meas ac fc when hdb=h3
  let fcm = fc / 1e6
  echo "fc_trim$t = $&fcm"
  set fc_at$t = $&fcm
end
* each ac run opens a plot of its own, so the cutoffs are carried in variables
let below = (1 - $fc_at0 / 2) * 100
let above = ($fc_at31 / 2 - 1) * 100
echo "below_pct = $&below"
echo "above_pct = $&above"
if below < above
  echo "reach_pct = $&below"
else
  echo "reach_pct = $&above"
end
.endc
.end

calibrated ac run: cutoff at every code with the trim that the search found
.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuit/biquad.spice
.include @ROOT@/build/torgm_trimmed.spice
.include @ROOT@/benches/torgm_ctrl_static.spice
.include @PDK_ROOT@/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param clocked=0 code=0 trim=@TRIM@
.include @ROOT@/benches/torgm_env.spice
.include @ROOT@/benches/trim_pins.spice

* differential input at 0.7 V from 1 kOhm a side
vsp sp 0 dc 0.7 ac 0.5
vsn sn 0 dc 0.7 ac -0.5
rsp sp inp 1k
rsn sn inn 1k
vten tens 0 0
rten tens test_en 1k
vcal cals 0 0
rcal cals cal_en 1k

* The trim comes from the bench through the top's trim ports, and the
* controller's normal-mode stand-in sets the enables, as after cal_done.
xdut inp inn outp outn ibias clk code0 code1 code2 test_en cal_en cal_done
+ forced_trim0 forced_trim1 forced_trim2 forced_trim3 forced_trim4 vdd 0 torgm_trimmed

.option noopiter klu gminfactor=3 itl2=12
.control
save v(outp) v(outn)
let vddv = @vdd[dc]
set vddval = $&vddv
foreach c 0 1 2 3 4 5 6 7
  let bits = vector(3)
  let bits[0] = $c % 2
  let bits[1] = floor($c / 2) % 2
  let bits[2] = floor($c / 4)
  foreach b 0 1 2
    if bits[$b] = 1
      alter vcode$b dc = $vddval
    else
      alter vcode$b dc = 0
    end
  end
  ac dec 50 100e3 20e6
  let hdb = db(v(outp) - v(outn))
  let h3 = hdb[0] - 3
  meas ac fc when hdb=h3
  let fcm = fc / 1e6
  echo "fc_c$c = $&fcm"
end
.endc
.end

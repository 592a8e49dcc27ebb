mismatch bench: one sample of the cutoff ratios and the code-0 output offset
.param clocked=0 code=0
.include ../circuit/biquad.spice
.include ../build/torgm_static.spice
.include torgm_ctrl_static.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include torgm_env.spice

vsp sp 0 dc 0.7 ac 0.5
vsn sn 0 dc 0.7 ac -0.5
rsp sp inp 1k
rsn sn inn 1k
vten tens 0 0
rten tens test_en 1k
vcal cals 0 0
rcal cals cal_en 1k

xdut inp inn outp outn ibias clk code0 code1 code2 test_en cal_en cal_done vdd 0 torgm

* Each code's cutoff over the code-7 cutoff against (code+1)/8, and the
* offset at code 0 with both inputs at 0.7 V, read from the operating point
* of code 0's AC run (keepopinfo) rather than from an operating point of its
* own, which would cost as much as one code's AC run.
* The first Newton attempt from zero never converged on this circuit, so the
* operating point starts with gmin stepping as in the ac deck.
.option noopiter keepopinfo klu gminfactor=3 itl2=12
.control
save v(outp) v(outn)
let vddv = @vdd[dc]
set vddval = $&vddv
let fcs = vector(8)
let offset_mv = vector(1)

* The code pins are switched with alter, which keeps the circuit loaded.
* 25 points a decade, interpolated, read each cutoff to about 0.1%.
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
  ac dec 25 10e3 8e6
  if $c = 0
    let offset_mv[0] = abs(op1.v(outp) - op1.v(outn)) * 1000
  end
  let hdb = db(v(outp) - v(outn))
  let h3 = hdb[0] - 3
  meas ac fc when hdb=h3
  let fcs[$c] = fc
end

echo "offset_mv = $&offset_mv"
if offset_mv <= 15
  echo "offset_ok = 1"
else
  echo "offset_ok = 0"
end
foreach c 0 1 2 3 4 5 6
  let err = abs(fcs[$c] / fcs[7] * 8 / ($c + 1) - 1) * 100
  echo "ratio_err_pct = $&err"
end
.endc
.end

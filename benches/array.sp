array bench: the drawn array's transconductance at every code against code 7's
* gm_ratio_err_pct is the worst over codes 0 to 6 of |gm(code) / ((code+1)/8 gm(7)) - 1|,
* each code read at its own cutoff, (code+1) x 0.5 MHz.
.param code=7
.include ../circuit/bias.spice

* bias from the product's bias block, fed by the PTAT current
ib vdd ibias dc {ibias}
* bias at the trim's reset code 12 (01100), outside calibration
xbias ibias 0 0 vdd vdd 0 0 vbn vbp vbn_cmfb vbnf vdd 0 bias
vdd vdd 0 {vdd}

* array under test
* vcmfb takes vbp, so the loads split the tail current evenly.
xa inp inn outp outn vbn vbp vbp en0 en1 en2 en3 en4 en5 en6 en7 vdd 0 gm_array

* enables from 1 kOhm, thermometer code
ven0 e0 0 {vdd*(0<=code)}
ven1 e1 0 {vdd*(1<=code)}
ven2 e2 0 {vdd*(2<=code)}
ven3 e3 0 {vdd*(3<=code)}
ven4 e4 0 {vdd*(4<=code)}
ven5 e5 0 {vdd*(5<=code)}
ven6 e6 0 {vdd*(6<=code)}
ven7 e7 0 {vdd*(7<=code)}
ren0 e0 en0 1k
ren1 e1 en1 1k
ren2 e2 en2 1k
ren3 e3 en3 1k
ren4 e4 en4 1k
ren5 e5 en5 1k
ren6 e6 en6 1k
ren7 e7 en7 1k

* differential input at 0.7 V from 1 kOhm a side
vsp sp 0 dc 0.7 ac 0.5
vsn sn 0 dc 0.7 ac -0.5
rsp sp inp 1k
rsn sn inn 1k

* outputs held at the common mode through 10 Ohm
voutp op 0 dc 0.7
voutn on 0 dc 0.7
rop op outp 10
ron on outn 10

* The transconductance is taken against the voltage at the array's own
* inputs, so the source resistance and the input capacitance drop out.
.control
save v(inp) v(inn) i(voutp) i(voutn)
ac lin 1 4e6 4e6
let gm = mag((i(voutp) - i(voutn)) / (v(inp) - v(inn))) * 1e6
set gm_last = $&gm
echo "gm_us_c7 = $&gm"

set worst = 0
foreach c 0 1 2 3 4 5 6
  alterparam code = $c
  reset
  let freq = ($c + 1) * 0.5e6
  set freq = $&freq
  ac lin 1 $freq $freq
  let gm = mag((i(voutp) - i(voutn)) / (v(inp) - v(inn))) * 1e6
  let err = abs(gm / ($gm_last * ($c + 1) / 8) - 1) * 100
  echo "gm_us_c$c = $&gm"
  echo "gm_err_pct_c$c = $&err"
  if err > $worst
    set worst = $&err
  end
end
echo "gm_ratio_err_pct = $worst"
.endc
.end

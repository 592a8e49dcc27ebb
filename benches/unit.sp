unit bench: one array's unit gm, excess phase, output conductance and node capacitances
* unit_gm_rel is unit 0's gm over the mean of all eight, free of the bias
* block's common error, the term that sets the cutoff ratios.
.param code=0

* bias from the product's bias block, fed by the PTAT current
ib vdd ibias dc {ibias}
* bias at the trim's reset code 12 (01100), outside calibration
xbias ibias 0 0 vdd vdd 0 0 vbn vbp vbn_cmfb vbnf vdd 0 bias
vdd vdd 0 {vdd}

* array under test, outputs held at the common mode by the bench
* vcmfb takes vbp, so the loads split the tail current evenly.
xa inp inn outp outn vbn vbp vbp en0 en1 en2 en3 en4 en5 en6 en7 vdd 0 gm_array
ven0 en0 0 {vdd*(0<=code)}
ven1 en1 0 {vdd*(1<=code)}
ven2 en2 0 {vdd*(2<=code)}
ven3 en3 0 {vdd*(3<=code)}
ven4 en4 0 {vdd*(4<=code)}
ven5 en5 0 {vdd*(5<=code)}
ven6 en6 0 {vdd*(6<=code)}
ven7 en7 0 {vdd*(7<=code)}
vinp inp 0 dc 0.7 ac 0.5
vinn inn 0 dc 0.7 ac -0.5
voutp outp 0 dc 0.7 ac 0
voutn outn 0 dc 0.7 ac 0

* Newton from zero never converged here, so each operating point starts with
* gmin stepping. Source stepping found other operating points. Steps of 3
* of at most 12 iterations, as in the ac deck, took 822 iterations a code in
* place of 950 on one sample, with the same figures.
.option noopiter gminfactor=3 itl2=12

.control
set wr_singlescale
foreach c 0 7
  alterparam code = $c
  reset
  ac lin 3 1e6 4e6 4e6
  let gm = (i(voutp) - i(voutn))
  let gm1 = abs(gm[0]) / ($c + 1) * 1e6
  let ph = 180 / pi * cph(gm[2])
  * a side: each input swings 0.5 V, so the two currents' sum over 1 V is one side's C
  let cin = imag(-i(vinp)[0] + i(vinn)[0]) / (2 * pi * 1e6) * 1e15
  echo "unit_gm_us_c$c = $&gm1"
  if $c = 0
    set gm_first = $&gm1
  else
    let rel = $gm_first / gm1
    echo "unit_gm_rel = $&rel"
  end
  echo "unit_phase_4mhz_deg_c$c = $&ph"
  echo "cin_ff_c$c = $&cin"
  alter vinp ac = 0
  alter vinn ac = 0
  alter voutp ac = 0.5
  alter voutn ac = -0.5
  ac lin 1 1e6 1e6
  * a source's current flows out of the array, so the array's admittance is its negative
  let go = -real(i(voutp) - i(voutn)) * 1e6
  let cout = -imag(i(voutp) - i(voutn)) / (2 * pi * 1e6) * 1e15
  echo "go_us_c$c = $&go"
  echo "cout_ff_c$c = $&cout"
  alter vinp ac = 0.5
  alter vinn ac = -0.5
  alter voutp ac = 0
  alter voutn ac = 0
end
.endc
.end

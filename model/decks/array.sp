model array run: one cell's transconductance, output admittance and output noise at every code
.include @HEADER@
.include @NETLIST@
.param code=0

* bias from the product's bias block, fed by the PTAT current
vdd vdd 0 {vdd}
ib vdd ibias dc {ibias}
* bias at the trim's reset code 12 (01100), outside calibration
xbias ibias 0 0 vdd vdd 0 0 vbn vbp vbn_cmfb vbnf vdd 0 bias

* array under test, as in the unit bench: vcmfb on vbp, outputs held at
* the common mode through noiseless 100 Ohm resistors so that .noise sees
* the output current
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
voutp holdp 0 dc 0.7 ac 0
voutn holdn 0 dc 0.7 ac 0
rholdp holdp outp 100 noisy=0
rholdn holdn outn 100 noisy=0

* gmin stepping first, in steps of 3 of at most 12 iterations, as in the ac
* bench: at ss, 1.08 V, -40 C the eight codes' operating points took 20,952
* Newton iterations in place of 32,263, with the same figures.
.option noopiter gminfactor=3 itl2=12

.control
echo "r_hold = 100"
* The enables are switched with alter rather than alterparam and reset,
* which would read the whole netlist again for every code.
let vddv = @vdd[dc]
foreach c 0 1 2 3 4 5 6 7
  foreach k 0 1 2 3 4 5 6 7
    if $k <= $c
      alter ven$k dc = $&vddv
    else
      alter ven$k dc = 0
    end
  end

  * output noise across the hold resistors, first, so that its plot is
  * noise1 once the last code's plots are gone
  noise v(outp, outn) vinp dec 50 100 4e6
  setplot noise1
  set file = "array_noise_c$c"
  wrdata $file onoise_spectrum

  * transconductance at 10 kHz and 4 MHz, input capacitance at 1 MHz
  * Each input swings 0.5 V, so a difference of the two sides' currents
  * over 1 V is one side's figure.
  * One sweep in 30 kHz steps holds all three frequencies (points 0, 33 and
  * 133), so they share one operating point rather than taking one each.
  ac lin 134 10e3 4e6
  let g = i(voutp) - i(voutn)
  let gre = real(g[0])
  let gim = imag(g[0])
  echo "g_low_re_c$c = $&gre"
  echo "g_low_im_c$c = $&gim"
  let gre = real(g[133])
  let gim = imag(g[133])
  echo "g_4mhz_re_c$c = $&gre"
  echo "g_4mhz_im_c$c = $&gim"
  let cin = imag(-i(vinp)[33] + i(vinn)[33]) / (2 * pi * frequency[33])
  echo "cin_c$c = $&cin"

  * output admittance at 1 MHz, through the hold resistors
  alter vinp ac = 0
  alter vinn ac = 0
  alter voutp ac = 0.5
  alter voutn ac = -0.5
  ac lin 1 1e6 1e6
  let y = -(i(voutp) - i(voutn))
  let yre = real(y)
  let yim = imag(y)
  echo "y_out_re_c$c = $&yre"
  echo "y_out_im_c$c = $&yim"
  alter vinp ac = 0.5
  alter vinn ac = -0.5
  alter voutp ac = 0
  alter voutn ac = 0

  destroy all
end
.endc
.end

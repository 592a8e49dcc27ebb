core dev bench
.param code=7
.include ../circuit/biquad.spice
vdd vdd 0 {vdd}
ib vdd ibias dc {ibias}
xbias ibias vbn vbp vbn_cmfb vbnf vdd 0 bias
ven0 en0 0 {vdd*(0<=code)}
ven1 en1 0 {vdd*(1<=code)}
ven2 en2 0 {vdd*(2<=code)}
ven3 en3 0 {vdd*(3<=code)}
ven4 en4 0 {vdd*(4<=code)}
ven5 en5 0 {vdd*(5<=code)}
ven6 en6 0 {vdd*(6<=code)}
ven7 en7 0 {vdd*(7<=code)}
vip sp 0 dc 0.7 ac 0.5
vin sn 0 dc 0.7 ac -0.5
rsp sp inp 1k
rsn sn inn 1k
xbq inp inn outp outn vbn vbp vbn_cmfb en0 en1 en2 en3 en4 en5 en6 en7 en0 en1 en2 en3 en4 en5 en6 en7 cm1 cm1 cm2 cm2 vdd 0 biquad
cop outp 0 0.1p
con outn 0 0.1p
.control
save v(outp) v(outn) v(xbq.n1p) v(xbq.n1n) v(cm1) v(cm2) v(xbq.vref)
op
print v(outp) v(outn) v(xbq.n1p) v(xbq.n1n) v(cm1) v(cm2) v(xbq.vref)
foreach c 0 1 2 3 4 5 6 7
alterparam code = $c
reset
ac dec 40 1e4 1e8
let h = v(outp)-v(outn)
let hdb = db(h)
let h0 = hdb[0]
meas ac fc when hdb=h0-3
let ph = 180/pi*cph(h)
meas ac f90 when ph=-90
meas ac h90 find hdb at=f90
let q = 10^((h90-h0)/20)
echo "code $c fc = $&fc h0 = $&h0 q = $&q"
end
.endc
.end

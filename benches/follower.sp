follower bench: loop gain and closed-loop response of both output followers into 5 pF

* supply and the followers' bias diode, as the bias block serves it
vdd vdd 0 {vdd}
iref vdd vbn dc {ibias}
xref vbn vbn 0 0 sg13_lv_nmos w=2u l=1u

* positive output side
vsrcp srcp 0 dc 0.7 ac 0
rsrcp srcp inp 1k
xfp inp fbp outp vbn vdd 0 follower
vlgp fbp outp dc 0 ac 0
clp outp 0 5p

* negative output side
vsrcn srcn 0 dc 0.7 ac 0
rsrcn srcn inn 1k
xfn inn fbn outn vbn vdd 0 follower
vlgn fbn outn dc 0 ac 0
cln outn 0 5p

* The loop is opened by a series voltage between out and fb. fb is a gate,
* so the loop gain is -v(out)/v(fb) at this cut.
.control
save outp fbp outn fbn

* loop gain, positive side
alter vlgp acmag = 1
ac dec 100 100 1g
let loop_db = db(-v(outp) / v(fbp))
let loop_deg = 180 / pi * cph(-v(outp) / v(fbp))
meas ac ugf_p when loop_db = 0 fall = 1
meas ac phase_p find loop_deg at = ugf_p
let pm_deg = 180 + phase_p
let ugf_mhz = ugf_p / 1e6
print pm_deg ugf_mhz
alter vlgp acmag = 0

* loop gain, negative side
alter vlgn acmag = 1
ac dec 100 100 1g
let loop_db = db(-v(outn) / v(fbn))
let loop_deg = 180 / pi * cph(-v(outn) / v(fbn))
meas ac ugf_n when loop_db = 0 fall = 1
meas ac phase_n find loop_deg at = ugf_n
let pm_deg = 180 + phase_n
let ugf_mhz = ugf_n / 1e6
print pm_deg ugf_mhz
alter vlgn acmag = 0

* closed loop, both sides driven differentially
alter vsrcp acmag = 1
alter vsrcn acmag = 1
alter vsrcn acphase = 180
ac dec 100 100 1g
let closed_p = vdb(outp) - vdb(outp)[0]
let closed_n = vdb(outn) - vdb(outn)[0]
meas ac bw_p when closed_p = -3 fall = 1
meas ac flat_p find closed_p at = 4e6
meas ac bw_n when closed_n = -3 fall = 1
meas ac flat_n find closed_n at = 4e6
let bw_mhz = bw_p / 1e6
let gain_4mhz_db = flat_p
print bw_mhz gain_4mhz_db
let bw_mhz = bw_n / 1e6
let gain_4mhz_db = flat_n
print bw_mhz gain_4mhz_db
.endc

.end

startup bench: output common mode after a supply ramp, and after each integrating node starts from a rail
.include ../circuit/biquad.spice
.include ../build/torgm_static.spice
.include torgm_ctrl_static.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supply and PTAT current, ramped together over 10 us in the first two runs
* and steady in the others (set by the control section)
vdd vdd 0 pwl(0 0 10u {vdd})
ib vdd ibias pwl(0 0 10u {ibias})
* the PTAT source's 10 MOhm output resistance, and the pin's pad and wiring
rbias ibias 0 10meg
cbias ibias 0 1p

* clock held low: the controller's normal-mode stand-in decodes the enables
* from the code pins alone
vclk clks 0 0
rclk clks clk 100
vcode0 c0s 0 0
vcode1 c1s 0 0
vcode2 c2s 0 0
rcode0 c0s code0 1k
rcode1 c1s code1 1k
rcode2 c2s code2 1k
vten tens 0 0
rten tens test_en 1k
vcal cals 0 0
rcal cals cal_en 1k

vsp sp 0 dc 0.7
vsn sn 0 dc 0.7
rsp sp inp 1k
rsn sn inn 1k

xdut inp inn outp outn ibias clk code0 code1 code2 test_en cal_en cal_done vdd 0 torgm
cloadp outp 0 5p
cloadn outn 0 5p

* In the held runs the bench's switches pin all four integrating nodes to
* the rail (vss or vdd, as vrail is set) until 0.5 us, then let go.
vrail railv 0 0
vhold holdc 0 pwl(0 0 0.5u 0 0.51u 0)
.model holdsw sw vt=0.5 vh=0.1 ron=100 roff=1e12
s1p xdut.xcore.n1p railv holdc 0 holdsw
s1n xdut.xcore.n1n railv holdc 0 holdsw
s2p xdut.n2p railv holdc 0 holdsw
s2n xdut.n2n railv holdc 0 holdsw

* Settling is counted from 0.1 us, the first record point of every run
* (a uic run writes its first point after t = 0): from the start of the ramp
* with all nodes at 0 V, or 0.4 us before the held nodes are let go, from
* the operating point with them held.
* ngspice's default reltol and a looser truncation check, as in the other
* transient decks, and KLU. The clock is held low here.
.option reltol=1e-3 trtol=20 klu
* Newton from zero never converges on the whole circuit, so the held runs'
* operating points start with gmin stepping as in the ac deck.
.option noopiter gminfactor=3 itl2=12

.control
save v(outp) v(outn) v(inp) v(inn)
set wr_singlescale
set wr_vecnames

* Each run sets its sources with alter, which keeps the parsed circuit; an
* alterparam and reset read the whole netlist again for every run.
let supply = @vdd[pwl]
let bias = @ib[pwl]
let vddv = supply[3]
let ibiasv = bias[3]
foreach run 0 1 2 3 4 5
  if $run < 2
    alter @vdd[pwl] = [ 0 0 10u $&vddv ]
    alter @ib[pwl] = [ 0 0 10u $&ibiasv ]
    alter @vhold[pwl] = [ 0 0 0.5u 0 0.51u 0 ]
  else
    alter @vdd[pwl] = [ 0 $&vddv 10u $&vddv ]
    alter @ib[pwl] = [ 0 $&ibiasv 10u $&ibiasv ]
    alter @vhold[pwl] = [ 0 1 0.5u 1 0.51u 0 ]
  end
  if $run = 0 | $run = 2 | $run = 3
    set codev = 0
  else
    set codev = $&vddv
  end
  alter vcode0 dc = $codev
  alter vcode1 dc = $codev
  alter vcode2 dc = $codev
  if $run = 3 | $run = 5
    alter vrail dc = $&vddv
  else
    alter vrail dc = 0
  end

  * A 50 ns step limit. Before the bias start-up sensed vrep, 50 and 100 ns
  * stopped the runs at -40 C with "timestep too small", on the ramp as vdd
  * passed 0.47 V and just after held nodes were let go, so the limit was
  * 20 ns. Now 50 ns runs at all five corners with every settling time
  * within 0.03 us of the 20 ns runs', while 100 ns still stops at ss,
  * 1.08 V, -40 C (0.94 us, on ibias). The ramp runs stop at 21 us, 0.9 us
  * past the row's limit. The held runs settle within 6.8 us (code 0 held
  * at vdd, at ff_1p32V_m40C) and stop at 10 us, so one that has not
  * settled by then fails the row.
  if $run < 2
    tran 5n 21u 0 50n uic
  else
    tran 5n 10u 0 50n
  end
  let cmout = (v(outp) + v(outn)) / 2
  let cmin = (v(inp) + v(inn)) / 2
  wrdata startup_{$run}.txt cmout cmin
  destroy
end
.endc
.end

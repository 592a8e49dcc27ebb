comparator bench: decision at +-1 mV within one strobe, and the input offset from three slow ramps
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vcm=0.7
.param period=125n edge0=20n
.param vstep=1m vcoarse=7.5m coarse_strobes=15
.param coarse_start={edge0 + 16*period}
.param coarse_end={coarse_start + coarse_strobes*period}

vdd vdd 0 {vdd}

* differential input, half each way about the common mode
* Rising clock edges start at 20 ns + k 125 ns. The strobe passes at edges
* 1, 5, 9 and 13 with -1, +1, -1 and +1 mV in, and at every edge from 16 on
* while the input ramps from -7.5 to +7.5 mV, 1 mV a strobe. The control
* section then runs two finer ramps, each across the step where the decision
* turned to 1.
* Each level step overshoots to three times the level for 95 ns, about ln 2 of
* node 2's time constant here (105 ns at ff_1p32V_m40C to 150 ns at
* ss_1p08V_m40C), so that the input has settled to within 0.02 mV at the
* strobe at every corner.
vdiff diff 0 pwl(0 {-vstep}
+ {edge0 + 1*period + 70n} {-vstep} {edge0 + 1*period + 71n} {3*vstep}
+ {edge0 + 1*period + 165n} {3*vstep} {edge0 + 1*period + 166n} {vstep}
+ {edge0 + 5*period + 70n} {vstep} {edge0 + 5*period + 71n} {-3*vstep}
+ {edge0 + 5*period + 165n} {-3*vstep} {edge0 + 5*period + 166n} {-vstep}
+ {edge0 + 9*period + 70n} {-vstep} {edge0 + 9*period + 71n} {3*vstep}
+ {edge0 + 9*period + 165n} {3*vstep} {edge0 + 9*period + 166n} {vstep}
+ {edge0 + 13*period + 70n} {vstep} {edge0 + 13*period + 71n} {-vcoarse}
+ {coarse_start} {-vcoarse} {coarse_end} {vcoarse})
vcmsrc cm 0 {vcm}
esp srcp cm diff 0 0.5
esn srcn cm diff 0 -0.5

* node 2 as the comparator sees it: 16 kOhm, 1/(4 gu), which is node 2's
* resistance at code 3, and C2 a side
xrp srcp inp 0 rppd w=1u l=61.5u
xcp inp 0 cap_cmim w=68u l=68u
xrn srcn inn 0 rppd w=1u l=61.5u
xcn inn 0 cap_cmim w=68u l=68u

* strobe from the controller's clock gate, with an 8 MHz clock of 1 ns edges
* from a 100 Ohm driver and the enable from a pin through 1 kOhm
* The enable changes while the clock is high, so each gated strobe is a whole
* clock pulse.
vclk clks 0 pulse(0 {vdd} {edge0} 1n 1n 61.5n {period})
rclk clks clk 100
ven ens 0 pwl(0 0
+ {edge0 + 80n} 0 {edge0 + 81n} {vdd} {edge0 + 1*period + 30n} {vdd} {edge0 + 1*period + 31n} 0
+ {edge0 + 4*period + 80n} 0 {edge0 + 4*period + 81n} {vdd} {edge0 + 5*period + 30n} {vdd} {edge0 + 5*period + 31n} 0
+ {edge0 + 8*period + 80n} 0 {edge0 + 8*period + 81n} {vdd} {edge0 + 9*period + 30n} {vdd} {edge0 + 9*period + 31n} 0
+ {edge0 + 12*period + 80n} 0 {edge0 + 12*period + 81n} {vdd} {edge0 + 13*period + 30n} {vdd} {edge0 + 13*period + 31n} 0
+ {edge0 + 15*period + 80n} 0 {edge0 + 15*period + 81n} {vdd})
ren ens en 1k
xgate strobe clk en vdd 0 sg13g2_lgcp_1

xdut inp inn strobe decision vdd 0 comparator

* the controller's input that takes the decision
xload taken decision vdd 0 sg13g2_buf_1

* The time step is held to 10 ns, because with longer steps between clock
* edges ngspice at times flipped the set-reset latch by itself (mismatch
* sample 3 at ss_1p08V_m40C).
* reltol = 3e-4 takes a quarter fewer iterations than 1e-4, and on the first
* three mismatch samples at ss_1p08V_m40C its offsets came within 0.06 mV of
* runs at 1e-5. At ngspice's default of 1e-3 an earlier cut of the latch at
* times did not regenerate from a few tenths of a millivolt and read the
* wrong way.
.option reltol=3e-4

.control
save inp inn strobe decision
let vddv = @vdd[dc]
let half = vddv / 2
let period = 125n
let edge0 = 20n
let coarse_start = edge0 + 16 * period

tran 10n 4.02u 0 10n
let vin = v(inp) - v(inn)

* decision at the four gated strobes, at the end of the strobe and just
* before the next clock edge
let ok = 1
foreach e 1 5 9 13
  let t_end = edge0 + $e * period + 62n
  let t_next = edge0 + ($e + 1) * period - 1n
  let t_in = edge0 + $e * period - 0.5n
  meas tran v_in find vin at = $&t_in
  meas tran d_end find v(decision) at = $&t_end
  meas tran d_next find v(decision) at = $&t_next
  let level = ($e - 1) / 4
  if level - 2 * floor(level / 2) > 0.5
    if d_end < half | d_next < half
      let ok = 0
    end
  else
    if d_end > half | d_next > half
      let ok = 0
    end
  end
end
let decides = ok
echo "decides = $&decides"

* strobe to decision at the three transitions
if ok > 0
  meas tran strobe2 when v(strobe) = $&half rise = 2
  meas tran strobe3 when v(strobe) = $&half rise = 3
  meas tran strobe4 when v(strobe) = $&half rise = 4
  let end2 = strobe2 + period - 2n
  let end3 = strobe3 + period - 2n
  let end4 = strobe4 + period - 2n
  meas tran decision2 when v(decision) = $&half rise = 1 from = $&strobe2 to = $&end2
  meas tran decision3 when v(decision) = $&half fall = 1 from = $&strobe3 to = $&end3
  meas tran decision4 when v(decision) = $&half rise = 1 from = $&strobe4 to = $&end4
  let delay_ns = 1e9 * (decision2 - strobe2)
  if 1e9 * (decision3 - strobe3) > delay_ns
    let delay_ns = 1e9 * (decision3 - strobe3)
  end
  if 1e9 * (decision4 - strobe4) > delay_ns
    let delay_ns = 1e9 * (decision4 - strobe4)
  end
  echo "delay_ns = $&delay_ns"
end

* offset: the node's differential just before the first strobe of a ramp
* that reads 1, and just before the strobe ahead of it
* The decision is read just before the next clock edge, as the controller
* takes it. A ramp whose first strobe reads 1, or that never reads 1, ends
* the search with no figure. Each tran starts a new plot, so what passes from
* one ramp to the next is held in variables.
let t_first = coarse_start - 0.5n
let t_last = coarse_start + 15 * period - 0.5n
meas tran coarse_first find vin at = $&t_first
meas tran coarse_last find vin at = $&t_last
set start = $&coarse_start
set reads = 16
set found = 1
foreach ramp 1 2 3
  if $found = 1
    if $ramp > 1
      if $ramp = 2
        let step = 0.2m
      else
        let step = 0.05m
      end
      let margin = 0.1m
      let lower = $v_lo
      let upper = $v_hi
      if upper < lower
        let lower = $v_hi
        let upper = $v_lo
      end
      let ramp_lo = lower - margin
      let strobes = ceil((upper - lower + 2 * margin) / step)
      let ramp_hi = ramp_lo + strobes * step
      let t_ramp = edge0 + strobes * period
      let t_stop = t_ramp + period
      let reads = strobes + 1
      set reads = $&reads
      alter @vdiff[pwl] = [ 0 $&ramp_lo $&edge0 $&ramp_lo $&t_ramp $&ramp_hi ]
      alter @ven[pwl] = [ 0 $&vddv 1 $&vddv ]
      tran 10n $&t_stop 0 10n
      let vin = v(inp) - v(inn)
      set start = $&edge0
    end
    let first = -1
    let k = 0
    while k < $reads
      if first < 0
        let t_read = $start + (k + 1) * period - 1n
        meas tran d_read find v(decision) at = $&t_read
        if d_read > half
          let first = k
        end
      end
      let k = k + 1
    end
    if first < 0
      echo "ramp $ramp: the decision never reads 1"
      set found = 0
    end
    if first = 0
      echo "ramp $ramp: the decision reads 1 at its first strobe"
      set found = 0
    end
    if $found = 1
      let t_hi = $start + first * period - 0.5n
      let t_lo = t_hi - period
      meas tran v_hi find vin at = $&t_hi
      meas tran v_lo find vin at = $&t_lo
      set v_hi = $&v_hi
      set v_lo = $&v_lo
    end
  end
end
if $found = 1
  let offset_mv = 1e3 * ($v_hi + $v_lo) / 2
  echo "offset_mv = $&offset_mv"
end
.endc
.end

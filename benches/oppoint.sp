oppoint bench: saturation margins and bias-switch poles at input common modes and swings
.param clocked=0 code=7 cm=0.7 diff=0 trim=12
.include ../circuit/biquad.spice
.include ../build/torgm_trimmed.spice
.include torgm_ctrl_static.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include torgm_env.spice
.include trim_pins.spice

* common mode and differential DC offsets of the input move both nodes
vsp sp 0 {cm + diff/2}
vsn sn 0 {cm - diff/2}
rsp sp inp 1k
rsn sn inn 1k
vten tens 0 0
rten tens test_en 1k
vcal cals 0 0
rcal cals cal_en 1k

* The top is circuit/torgm.spice with the bias trim on ports, so that the
* review can run the largest trim code (--at trim=31); the default is the
* reset code that the controller gives outside calibration.
xdut inp inn outp outn ibias clk code0 code1 code2 test_en cal_en cal_done
+ forced_trim0 forced_trim1 forced_trim2 forced_trim3 forced_trim4 vdd 0 torgm_trimmed

* Four points at codes 0 and 7: input common mode at 0.65 and 0.75 V, and
* +-100 mV differential at 0.7 V, so each side of both nodes moves by 50 mV.
* The deck writes ngspice's own expanded netlist and, at each point, the
* operating point of every MOS. benches/post/oppoint.py takes the device
* list from those files, so nothing here names a device.
*
* Device roles, as the post script applies them:
* - The controller's cells (xdut.xctrl) are logic and left out.
* - A switch is a device whose gate is an enable from the controller, or the
*   output of an inverter driven by one: the unit_enable pass gates and rail
*   pulls, the enable inverters, and the cmfb slice switches. They sit in
*   triode by design, so each is judged by its on-resistance and the pole it
*   makes with the capacitance of the node it drives (a gate, mostly).
* - Every other device carrying under 50 nA is off by design (the dummy pair
*   of an on unit, units and cmfb slices above the code, the edge dummies),
*   and oppoint_report.txt lists them. The rest are judged by PSP's
*   vsat = vds - vdsat. Off devices leak up to 19 nA at ff, 85 C, and the
*   least current of an on device is 0.24 uA (a pair side at 100 mV).
* - A switched node counts at a point when one of its switches has more
*   than 0.2 V of gate drive. Over the four corners run, on switches had
*   0.34 V or more (a PMOS passing vbn) and off ones under 1 mV.
*
* The first Newton attempt from zero never converged on this circuit, so the
* operating point starts with gmin stepping.
.option noopiter
.control
save v(xdut.xcore.n1p) v(xdut.xcore.n1n) v(xdut.n2p) v(xdut.n2n) v(xdut.xcore.vref)
* altshow prints whole instance names, where the default table cuts them
* at 20 characters
set altshow
listing expand > oppoint_netlist.txt
foreach c 0 7
foreach point 0 1 2 3
  if $point = 0
    alterparam cm = 0.65
    alterparam diff = 0
    set tag = cm650
  end
  if $point = 1
    alterparam cm = 0.75
    set tag = cm750
  end
  if $point = 2
    alterparam cm = 0.7
    alterparam diff = -0.1
    set tag = diffm100
  end
  if $point = 3
    alterparam diff = 0.1
    set tag = diffp100
  end
  alterparam code = $c
  reset
  op
  show n : ids vds vgs vdss vsat gds cgg cdd css cjd cjs > oppoint_c{$c}_{$tag}.txt
  let cm1 = (v(xdut.xcore.n1p) + v(xdut.xcore.n1n)) / 2 - v(xdut.xcore.vref)
  let cm2 = (v(xdut.n2p) + v(xdut.n2n)) / 2 - v(xdut.xcore.vref)
  let cm1_mv = cm1 * 1000
  let cm2_mv = cm2 * 1000
  echo "code $c $tag"
  echo "node1_cm_error_mv = $&cm1_mv"
  echo "node2_cm_error_mv = $&cm2_mv"
end
end
.endc
.end

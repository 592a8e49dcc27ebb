testmode bench: DC gain of each input and second-gyrator unit pair, read as the tester reads it
.include ../circuit/biquad.spice
.include ../build/torgm_testmode.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* The top is circuit/torgm.spice with its controller card moved to the
* subcircuit below (build/torgm_testmode.spice, made by make logic), so the
* test mode runs on the product's own wiring of the enables.

* controller: the gate-level netlist in Icarus, with the kit's cell models
.subckt torgm_ctrl_cosim clk test_en code0 code1 code2
+ pe0 pe1 pe2 pe3 pe4 pe5 pe6 pe7 le0 le1 le2 le3 le4 le5 le6 le7 vdd vss

* The bench's 8 MHz clock is a digital source that feeds the co-simulated
* controller alone, so its 2,000 edges cost no analog time points. The clk
* pin is held low by the bench and goes nowhere here. Rising edges fall at
* 20 ns + k 125 ns.
aclock 0 clock_d clock
.model clock d_osc cntl_array=[0 1] freq_array=[8e6 8e6] duty_cycle=0.5
+ init_phase=122.4 rise_delay=0.1n fall_delay=0.1n

apins [test_en code2 code1 code0] [test_en_d code2_d code1_d code0_d] pin
.model pin adc_bridge in_low={vdd/2} in_high={vdd/2}

* The first node of each port vector is the Verilog vector's MSB. Bit 0 of
* each enable word leaves the wrapper inverted, so that the operating point,
* where d_cosim holds its outputs at 0, has unit 0 on, and ~ restores it.
actrl [clock_d test_en_d code2_d code1_d code0_d]
+ [pe7_d pe6_d pe5_d pe4_d pe3_d pe2_d pe1_d ~pe0_d
+ le7_d le6_d le5_d le4_d le3_d le2_d le1_d ~le0_d] controller
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/torgm_ctrl_cosim.vvp"]

* enables out through kit buffers, so no bridge drives an analog block
aenables [pe0_d pe1_d pe2_d pe3_d pe4_d pe5_d pe6_d pe7_d
+ le0_d le1_d le2_d le3_d le4_d le5_d le6_d le7_d]
+ [pe0_a pe1_a pe2_a pe3_a pe4_a pe5_a pe6_a pe7_a
+ le0_a le1_a le2_a le3_a le4_a le5_a le6_a le7_a] enable
.model enable dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n
xbpe0 pe0 pe0_a vdd vss sg13g2_buf_1
xbpe1 pe1 pe1_a vdd vss sg13g2_buf_1
xbpe2 pe2 pe2_a vdd vss sg13g2_buf_1
xbpe3 pe3 pe3_a vdd vss sg13g2_buf_1
xbpe4 pe4 pe4_a vdd vss sg13g2_buf_1
xbpe5 pe5 pe5_a vdd vss sg13g2_buf_1
xbpe6 pe6 pe6_a vdd vss sg13g2_buf_1
xbpe7 pe7 pe7_a vdd vss sg13g2_buf_1
xble0 le0 le0_a vdd vss sg13g2_buf_1
xble1 le1 le1_a vdd vss sg13g2_buf_1
xble2 le2 le2_a vdd vss sg13g2_buf_1
xble3 le3 le3_a vdd vss sg13g2_buf_1
xble4 le4 le4_a vdd vss sg13g2_buf_1
xble5 le5 le5_a vdd vss sg13g2_buf_1
xble6 le6 le6_a vdd vss sg13g2_buf_1
xble7 le7 le7_a vdd vss sg13g2_buf_1
.ends torgm_ctrl_cosim

* supply, bias, code 0 and loads; the clock pin is held by a DC source, as
* the clock itself runs inside the co-simulated controller
.param clocked=0 code=0
.include torgm_env.spice

* test_en rises at 0.3 us, after two clock edges with it low. The
* synchroniser passes it on the second edge after that (0.520 us), and unit
* k then holds from 0.520 us + k 8 us.
vten tens 0 pulse(0 {vdd} 0.3u 1n 1n 100u 200u)
rten tens test_en 1k

* +50 mV differential in the first half of each step and -50 mV in the
* second, from 1 kOhm a side
vsp sp 0 pulse(0.675 0.725 0.5205u 10n 10n 3.99u 8u)
vsn sn 0 pulse(0.725 0.675 0.5205u 10n 10n 3.99u 8u)
rsp sp inp 1k
rsn sn inn 1k

xdut inp inn outp outn ibias clk code0 code1 code2 test_en vdd 0 torgm

* ngspice's default reltol; 1e-4 read the same gains within 3e-5 at tt
.option reltol=1e-3

.control
save v(inp) v(inn) v(outp) v(outn) v(vdd)
save v(xdut.pe0) v(xdut.pe1) v(xdut.pe2) v(xdut.pe3) v(xdut.pe4) v(xdut.pe5) v(xdut.pe6) v(xdut.pe7)
save v(xdut.le0) v(xdut.le1) v(xdut.le2) v(xdut.le3) v(xdut.le4) v(xdut.le5) v(xdut.le6) v(xdut.le7)
tran 100n 64.6u
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
let supply = v(vdd)
let pe0 = v(xdut.pe0)
let pe1 = v(xdut.pe1)
let pe2 = v(xdut.pe2)
let pe3 = v(xdut.pe3)
let pe4 = v(xdut.pe4)
let pe5 = v(xdut.pe5)
let pe6 = v(xdut.pe6)
let pe7 = v(xdut.pe7)
let le0 = v(xdut.le0)
let le1 = v(xdut.le1)
let le2 = v(xdut.le2)
let le3 = v(xdut.le3)
let le4 = v(xdut.le4)
let le5 = v(xdut.le5)
let le6 = v(xdut.le6)
let le7 = v(xdut.le7)
set wr_singlescale
set wr_vecnames
wrdata testmode.txt vin vout supply pe0 pe1 pe2 pe3 pe4 pe5 pe6 pe7 le0 le1 le2 le3 le4 le5 le6 le7
.endc
.end

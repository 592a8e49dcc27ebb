* bench environment of the whole circuit: supply, PTAT bias, clock, code pins
* and the 5 pF sampling loads. The deck sets .param code and clocked.
vdd vdd 0 {vdd}
ib vdd ibias dc {ibias}
* the PTAT source's 10 MOhm output resistance, and the pin's pad and wiring
rbias ibias 0 10meg
cbias ibias 0 1p

* 8 MHz clock with 1 ns edges from a 100 Ohm driver
* A held clock is a DC source, because a PULSE source of zero amplitude still
* puts breakpoints at its edges and sets the time step of every transient.
.if (clocked == 1)
vclk clks 0 pulse(0 {vdd} 20n 1n 1n 61.5n 125n)
.else
vclk clks 0 dc 0
.endif
rclk clks clk 100

* static control pins through 1 kOhm
vcode0 c0s 0 {vdd*(code-2*floor(code/2))}
vcode1 c1s 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode2 c2s 0 {vdd*floor(code/4)}
rcode0 c0s code0 1k
rcode1 c1s code1 1k
rcode2 c2s code2 1k

* sampling loads
cloadp outp 0 5p
cloadn outn 0 5p

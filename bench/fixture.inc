* ------------------------------------------------------------------------------
* fixture.inc -- amplifier with its source, ADC load and pin drivers
* ------------------------------------------------------------------------------
.include bench/vocm.inc
.include netlist/gm_unit.sp
.include netlist/cmfb.sp
.include netlist/bias.sp
.include netlist/gm_array.sp
.include netlist/core.sp
.include netlist/bobpga.sp
.param rnoisy = 1

* reference from the ADC
vvocm vocm 0 {vocm}

* signal source, 200 ohm per side
rsp   sigp inp 200 noisy={rnoisy}
rsn   sign inn 200 noisy={rnoisy}

* code and shutdown pins, each driven through 1 kohm
rpa0  pa0 a0 1k
rpa1  pa1 a1 1k
rpa2  pa2 a2 1k
rpb0  pb0 b0 1k
rpb1  pb1 b1 1k
rpb2  pb2 b2 1k
rppd  ppd pd 1k

* amplifier and ADC input
xdut  outp outn inp inn vocm a0 a1 a2 b0 b1 b2 pd vdd 0 bobpga
cadp  outp 0 1p
cadn  outn 0 1p

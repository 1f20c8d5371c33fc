* ------------------------------------------------------------------------------
* bobpga.sp -- programmable-gain amplifier, core and bias
* ------------------------------------------------------------------------------
.subckt bobpga outp outn inp inn vocm a0 a1 a2 b0 b1 b2 pd vdd vss

xcore outp outn inp inn vocm a0 a1 a2 b0 b1 b2 vbn vbp vcas pd vdd vss core
xbias vbn vbp vcas vocm pd vdd vss bias

.ends bobpga

* ------------------------------------------------------------------------------
* bobpga.sp -- programmable-gain amplifier, core and bias
* ------------------------------------------------------------------------------
.subckt bobpga outp outn inp inn vocm a0 a1 a2 b0 b1 b2 pd vdd vss

* G2 inputs joined to the outputs, cmfb output joined to the injector line
xcore outp outn inp inn outn outp vocm a0 a1 a2 b0 b1 b2 vbn vbp vcas vcp vcp pd vdd vss core
xbias vbn vbp vcas vocm pd vdd vss bias

* wiring between the bias and the core
* layout/floorplan.py places the mirrored bias 5 um left of the core, so each line is
* a straight Metal4 run of 0.2 um from pin to pin. Capacitance from the kit's Magic
* coefficients: 60 aF/um to substrate and 49 aF/um to a neighbour 1 um away.
cwbn  vbn  vss 7f   ; 63.1 um, beside vcas
cwbp  vbp  vss 4f   ; 64.3 um, alone
cwcas vcas vss 7f   ; 63.1 um, beside vbn

.ends bobpga

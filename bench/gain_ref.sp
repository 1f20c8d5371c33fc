* ------------------------------------------------------------------------------
* gain_ref.sp -- reference operating points for the gain bench's start-up clamps
* ------------------------------------------------------------------------------
* Four code pairs in which every code bit is on in some and off in others, and no
* two bits are on in the same ones or in opposite ones, so that each node that
* follows one bit can be told which (bench/gain.py). Each operating point's node
* voltages go to gain_ref_N.txt in the run folder.
.include bench/fixture.inc

vdd   vdd  0 {vdd}
vsp   sigp 0 {vocm}
vsn   sign 0 {vocm}
va0   pa0  0 {vdd}
va1   pa1  0 0
va2   pa2  0 0
vb0   pb0  0 {vdd}
vb1   pb1  0 0
vb2   pb2  0 0
vpd   ppd  0 0

* supply for the code pins in the control section
.csparam supply = {vdd}

* The first Newton attempt from zero fails at every pair (design notes, section
* 2.11), so each goes straight to gmin stepping.
.option method=gear reltol=1e-4 klu noopiter gminfactor=2.5

.control
set vsup = "$&supply"

* reference 0: code 1/1
alter va0 dc = $vsup
alter va1 dc = 0
alter va2 dc = 0
alter vb0 dc = $vsup
alter vb1 dc = 0
alter vb2 dc = 0
op
print all > gain_ref_0.txt
destroy $curplot

* reference 1: code 2/3
alter va0 dc = 0
alter va1 dc = $vsup
alter va2 dc = 0
alter vb0 dc = $vsup
alter vb1 dc = $vsup
alter vb2 dc = 0
op
print all > gain_ref_1.txt
destroy $curplot

* reference 2: code 4/2
alter va0 dc = 0
alter va1 dc = 0
alter va2 dc = $vsup
alter vb0 dc = 0
alter vb1 dc = $vsup
alter vb2 dc = 0
op
print all > gain_ref_2.txt
destroy $curplot

* reference 3: code 7/7
alter va0 dc = $vsup
alter va1 dc = $vsup
alter va2 dc = $vsup
alter vb0 dc = $vsup
alter vb1 dc = $vsup
alter vb2 dc = $vsup
op
print all > gain_ref_3.txt
destroy $curplot
.endc
.end

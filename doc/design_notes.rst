.. ------------------------------------------------------------------------------
.. design_notes.rst -- design failures, their causes and fixes
.. ------------------------------------------------------------------------------

===================
bobpga design notes
===================

1. Unit operating point and common-mode window
==============================================

The unit bench (``bench/unit.sp``, ``make unit``) biases one unit from the bias
block, holds its outputs at vocm and measures Gmu, the output conductance g per
side, the output capacitance per side and the saturation margins of the stack.
The margins of the cascode and the load are taken at the 50 mV signal peak. The
common-mode window is the range of vocm over which the tail stays saturated at the
bottom and the load stays saturated at the signal peak on top.

The figures of ``bench/unit.sp`` for the unit of section 2.14, at the three sign-off
corners and the five crossings of that time, are in the table of that section. The pair
margin is VDS less VDSAT less 50 mV, and the cascode margin is VDS less VDSAT at the
50 mV trough of the output. Cout at 7/1 counts seven enabled G1 units, one enabled
and six idle G2 units, without wiring.

The window of this bench is set by saturation margins alone. vocm and the window
that the datasheet states come from the gain at 7/1 on the extracted core instead
(section 2.16): vocm is 0.69 V in ``bench/vocm.inc``, and the window is 0.67 to 0.71 V
with the input common mode within 35 mV of vocm and not below 0.655 V (datasheet,
section 3).

2. Design failures
==================

2.1 Output conductance of the first unit
----------------------------------------

The first unit carried 88 % of its current in the PMOS loads (sg13_lv_pmos W=24u
L=2u) and had an L=0.3u pair under an L=0.3u cascode. The unit bench at tt
(``signoff sim signoff/bobpga.toml unit``, schematic) gave g = 2.72 uS against Gmu =
222 uS, 1.22 % per unit, so the gain at 7/1 would be about 0.9 dB low. The loads
gave about 1.7 uS and the cascoded pair about 0.8 uS, because the short pair has a
gm/gds of only 16 and the cascode sits at about 0.15 V of VDS.

Longer loads would have needed a gate area that the bias lines could not recharge
after a code change. The following fixes were made instead:

- Two thirds of the PMOS current (sg13_lv_pmos W=16u L=2u per side) is fed into the
  cascode sources. These bleeders carry current past the loads, and the cascode
  shields their conductance. The loads then carried 7.3 uA and added 0.42 uS at tt.
- The pair is L=0.5u and the cascode L=1u, which lowered the cascoded pair's share to
  about 0.5 uS.
- The injectors are W=2u L=3u instead of W=1u L=2u. Their conductance at 85 C and
  1.08 V fell from 0.91 to 0.54 uS.
- A weak cross-coupled NMOS pair per unit, on a tail of about 0.1 uA from the unit's
  own tail gate, gives about -1 uS per side. It scales with the code as the error
  does.

These changes brought g / Gmu at tt from 1.22 % to -0.15 %. A wider L=2u cascode
was tried as well and rejected. It put a pole near 250 MHz at the cascode source (an
apparent -134 fF at the G2 output), which the differential loop of G2 would have had
to absorb.

The bleeders and the cancelling pair are changes to the planned unit. Their review is
section 2 of the design review.

2.2 Cascode cut-off at the G2 signal peak
-----------------------------------------

The runs of this section and the next two were made on the schematic.

With two thirds of the PMOS current in the bleeders, the cascode of a unit carried
only 10 uA, while the single G2 unit at 7/1 swings its pair current by about 11 uA
at the peak of the two tones. The cascode cut off at the peak. ngspice runs of
``bench/im3.sp`` at slow gave -34.4 dBc at 50 mV per tone and -73 dBc at 25 mV, a
jump that only a hard limit gives. The bleeders were cut to 5.5 uA per side (W=6u),
and the loads widened to W=18u for 16.5 uA. IM3 at slow went to -57 dBc on that unit
in the same bench, and the cancelling pair was strengthened (tail L=12u) to make up
the conductance of the wider loads.

2.3 No room for pair and cascode at fast
----------------------------------------

At fast (ff, 85 C) the pair VGS is about 0.34 V, so the pair and cascode share about
0.29 V, while each needs a VDSAT of about 0.16 V. A scan of the vcas offset (the
``XRDS`` resistor of the bias block at 15, 20, 26 and 36 um) moved the deficit from
one device to the other, and the gain at 7/1 and fast, from ngspice runs of
``bench/gain.sp``, was best at 26 um. A narrower pair (W=6u instead of 8u) raised
VGS by about 20 mV, and a shorter degeneration resistor (L=14u) kept Gmu at 207 uS
there. Both devices still sit a few tens of mV below the margins of the plan at fast
and at 85 C, 1.08 V, as the table of section 1 shows.

2.4 Leakage of idle units at fast
---------------------------------

With the pair's gates left on live inputs, ngspice runs of ``bench/gain.sp`` at fast
read -0.79 dB at 7/1 and +0.48 dB at 1/7, while the unit bench predicted -0.25 dB.
An idle G2 unit presented 2.3 uS at fast against 0.08 uS at tt. At 85 C the tails
leak with their gates at vss, and the idle pair carries that leakage from the output
through its cascode, so it still has a small transconductance. Idle G1 units
likewise add to the input transconductance.

Pulling the cascode sources to vdd in idle units made it worse (14 uS), because the
cascode then conducts in reverse. Switching the cascode gates off removed the
conductance but doubled the idle output capacitance to 55 fF, because the idle pair's
gate capacitance was then no longer bootstrapped by its own drain. The fix kept is
the one the plan held in reserve: each unit connects its pair gates to inp and inn
through switches and holds them at vss when idle. The idle conductance fell to
0.01 uS, the idle output capacitance to 28 fF at tt, and the gain error at 7/1 and
fast to -0.25 dB. With W=3u PMOS switches the input noise at tt rose from 8.9 to
10.2 nV/rtHz, more than the 4 nV/rtHz that the plan allows the switches, so they were
widened to W=6u, which gives 9.6 nV/rtHz (ngspice runs of ``bench/noise.sp``).

2.5 Tail current against its reference at slow
----------------------------------------------

At slow the tail of a unit carries 22.0 uA where the bias block's own probe, at a
VDS of 0.3 V, read about 23 uA. The vbn replica is diode-connected at a VDS of about
0.44 V, while the tails run at about 0.22 V, and channel-length modulation takes the
difference. Over the corners the unit tail spans 22.0 to 27.5 uA. This is outside
the plan's 10 % but within 15 %. The start-up bench therefore takes 15 % of 25 uA as
its tolerance on the tail current. The vbn replica now runs at the tail's own VDS:
a half-width pair device with its gate at vocm sits between the vbn node and the
replica tail, so the replica's drain follows the pair's source exactly as in a unit.
The tail spans 23.2 to 26.6 uA over the sign-off corners (section 1), within 10 % of
25 uA. The start-up bench now takes the supply current as its evidence (section
2.10).

2.6 Bench measurements
----------------------

- A magnitude-only gain reading passes an amplifier with its outputs swapped. The
  function and gain benches now read the in-phase component and give 1000 dB for an
  inverted output, and the cases ``function_inverted`` and ``gain_inverted`` cover
  it.
- ngspice's ``pow()`` loses the sign of a negative base, so a stand-in written with
  it had no odd distortion. The stand-in now multiplies out its cubic term.
- ``sgn`` is an ngspice function, so it cannot be a parameter name.
- A one-resistor .noise deck gave 5.53 nV/rtHz for the 1.84 kohm rppd degeneration
  resistor, which is its 4kTR, so the kit's poly resistor does make noise in .noise.
- The full-scale bench raises the input by 1 dB every 1.5 us within one transient,
  which it pauses at every step, and ends it at the first step past -40 dB THD.
  Beyond full scale the output of today's unit grows faster than the input (the
  overload bench at 7/1 and tt reads 641 mV of differential peak for 315 mV of
  linear output), so later steps would only cost time. At its first pause
  ngspice-45 prints "Too many iterations without convergence" in this deck, and
  "pause requested" at the pauses after it. The transient goes on from the pause
  at every step, and the bench checks that it reached the end of each step.
- ``alterparam`` takes effect only at the next ``reset``. The window bench reads
  vocm and the input common mode back from the sources at each edge, and fails if
  they are not the edge's.

2.7 No room for pair and cascode at 85 C and 1.08 V
----------------------------------------------------

``make crossings`` on the previous unit missed the gain row at 7/1 at ss and ff, 85 C,
1.08 V (-0.51 and -0.81 dB) and the bandwidth row at ff with wcs resistors (18.4
MHz). The unit bench showed the pair and the cascode 0.1 V short of room at ff 85 C
(margins -0.084 and -0.019 V), so the cascoded pair added about 2 uS there. The runs
below are ``signoff sim`` runs of the unit and gain benches at the eight corners of
section 1, on the schematic.

- A pair at L=0.15u raised its VGS by 55 mV at ff 85 C, while its VDSAT fell by
  17 mV, because the short-channel threshold is higher. With the vcas replica moved to
  the same length, the margins at ff 85 C became -0.057 and +0.032 V.
- A cascode at 16u/1u (was 8u/1u) and tails at 16u/1u, with the vbn replica at the
  tail's VDS, gave -0.058 and +0.058 V. Moving room from the cascode to the pair
  (XRDS 26u to 35u) then gave -0.003 and -0.003 V.
- A pair at L=0.13u added 17 mV more, and bleeders of 8u on loads of 16u (22 % to 33 %
  of the PMOS current in the bleeders) lowered the cascode current to 17.7 uA. With
  XRDS at 35.2u every stack margin is at or above zero at every corner but one
  (section 1). A cascode at 20u/0.7u gained only 9 mV more and added 55 fF at 7/1, and
  loads of 24u/2u or 24u/3u moved g at both ends of the temperature range alike, so
  neither was kept.
- g / Gmu then ran from -0.77 % at slow to +0.41 % at ff 85 C with the old canceller,
  whose narrow L=12u tail carried 1.6 times more current at -40 C than at 85 C. A tail
  at L=3u, whose ratio to the unit's tail stays flat, and a narrow canceller pair (0.15u
  by 1u) in moderate inversion narrowed the range to -0.30 to +0.44 %. The rest of the
  spread is the cascoded pair, whose conductance rises by about 1 uS at 85 C and
  1.08 V, where its cascode has the least room.

The shorter pair also raised Gmu by about 15 %, so the bandwidth at ff with wcs
resistors is 21.9 MHz on the schematic. The pair's area fell from 3 to 0.78 um2, so
the offset sigma at 7/1 rose from 1.33 to 2.31 mV at tt (``signoff sim
signoff/bobpga.toml offset --corner tt``, 30 samples), against the 4 mV of the
specification. On the extracted core and bias as they now stand it is 2.59 to 2.62
mV, and the worst gain sigma at slow is 0.073 dB at 4/1 over the 49 code pairs
(``signoff run signoff/bobpga.toml`` in ``.ci/run``, 30 samples), against 0.133 dB. A
redraw renumbers the extracted devices, so the same 30 seeds draw a new set of
samples: over the drawings of the core and the bias so far the offset sigma has read
2.06 to 3.14 mV. With the kit's threshold mismatch (4.4 mV per pair device of
0.78 um2) averaged over the seven G1 units and the G2 unit referred through 7, the
expected sigma is about 2.7 mV, and the standard error of a 30-sample estimate is
about 13 %.

2.8 Common-mode step after a code change
----------------------------------------

In the function bench at slow the output common mode fell 345 mV on the 1/1 to 7/1
step and took 1.5 to 1.6 us to settle within 15 mV. A unit that turns on drew about
220 fC from vbp for its load and bleeder gates, which idle at vdd, and about 70 fC
from vbn for its tails. vbp rose 36 mV and needed about 1 us to recover behind its
decoupling, which starved the loads of every running unit, and the common-mode loop
overshot as vbp recovered. A scratch run with vbp held stiff cut the settling to about
0.5 us, while holding vbn stiff did not. Each unit now supplies that charge from its
own enable edges, through 350 fF from enb to the load gates and a cap from a second
enable stage to the tail gates (100 fF with the 16u tails). The vcp follower sinks
32 uA, and the lag capacitor returns to vdd. On the schematic the settling after a
code step is now 0.07 to 0.50 us at slow (``signoff sim signoff/bobpga.toml function
--corner slow``), against a 1 us budget, and the common-mode loop keeps at least 56
degrees at 7/7 in the cmfb bench.

2.9 Common-mode step at fast and at the crossings
-------------------------------------------------

On the extracted core the settling after a code step was 0.81 us at tt, 0.54 us at
slow and 1.18 us at fast (``signoff run signoff/bobpga.toml``), over the 1 us row at
fast. The worst steps are those that enable six or seven G1 units at once (1/1 to 7/1,
1/7 to 7/7 and 0/7 to 7/7). At fast vbp dipped 13 to 15 mV and vbn rose 22 to 28 mV on
those steps, so the charge caps gave the gates more than they take there. vbp then
took about 0.4 us to recover, and the common mode stayed 20 to 35 mV below vocm until
it had. At slow the same caps gave too little, by a smaller amount. The cap from enb
swings by vdd while the gate charge goes with vdd - vbp, so the balance moves with the
corner.

The two cap sizes were swept at tt, slow and fast together, in copies of the function
bench's deck on the extracted core with the side of each cap_cmim edited. The
following table gives the worst settling after a code step of each pair.

=============  =============  ======  ======  ======
XCL side (um)  XCT side (um)  tt      slow    fast
=============  =============  ======  ======  ======
15.3           8.2            0.81    0.54    1.18
14.3           8.2            0.51    0.59    1.08
13.3           8.2            0.53    0.72    0.92
12.3           8.2            0.56    0.90    0.50
13.3           7.4            0.53    0.88    0.47
13.3           6.6            0.53    0.96    0.46
14.3           7.4            0.49    0.68    0.87
13.8           7.8            0.51    0.71    0.88
13.8           7.4            0.51    0.78    0.72
=============  =============  ======  ======  ======

The settling time jumps where the tail of the common mode crosses the 15 mV band, so
the table is not smooth. 13.8 um (285 fF) on the load gates and 7.4 um (81 fF) on the
tail gates gave the lowest worst case. With them the function bench on the extracted
core gave 0.51 us at tt, 0.77 us at slow and 0.72 us at fast (``signoff run
signoff/bobpga.toml``).

``make crossings`` on that unit then gave 1.53 us at ff, 85 C, 1.32 V with wcs
resistors, and 0.81 us at ss, -40 C with bcs resistors. The wcs resistors lower the
bias current, vbp sits higher and the load gates take less charge, so vbp dipped 17 to
19 mV there. No pair of sizes held both ff with wcs resistors and slow, because slow
wants more charge and ff with wcs resistors less.

The vbp line was therefore made faster rather than stiffer. The replica column now
carries 44 uA instead of 22 uA at the same current density, and the decoupling is
1500 um2 (16.5 pF at slow) instead of 3000 um2, so the time constant of the line
falls from about 0.19 us to about 0.05 us. The residue that the caps leave on vbp then decays before the common-mode loop follows it. The bias draws about 20 uA more. The
following table gives the worst settling after a code step with the faster line (its
first cut), from the same copies of the deck. The crossing columns are ff at 85 C, 1.32 V with wcs
resistors, ss at -40 C with bcs resistors, ss and ff at 85 C, 1.08 V, and ff at
-40 C, 1.08 V.

=====  =====  ======  ======  ======  ======  ======  ======  ======  ======
XCL    XCT    tt      slow    fast    ff res  ss res  ss 85   ff 85   ff -40
(um)   (um)                           wcs     bcs     1.08 V  1.08 V  1.08 V
=====  =====  ======  ======  ======  ======  ======  ======  ======  ======
13.8   7.4    0.35    0.46    0.70    1.05
12.8   7.0    0.38    0.56    0.35    0.94    0.54    0.47    0.39    0.37
12.3   7.0            0.58            0.90
12.8   6.6    0.39    0.58    0.35    0.89    0.54    0.51    0.39    0.39
=====  =====  ======  ======  ======  ======  ======  ======  ======  ======

The unit now has 12.8 um (245 fF) on the load gates and 6.6 um (65 fF) on the tail
gates. 44 uA in the column with the old 3000 um2 of decoupling gave 1.07 us at ff with
wcs resistors (12.8 and 7.0 um), so both changes to the line are needed. The drawn
core was redrawn with the new sizes (``signoff run signoff/core.toml``, SIGNOFF PASS).
The whole run on the extracted core then gave 0.43 us at tt, 0.64 us at slow and 0.37
us at fast (``signoff run signoff/bobpga.toml``), and 0.43 to 0.86 us at the five
crossing corners (``signoff run signoff/crossings.toml``, section 4), which now hold
this row as well.

The first cut of the doubled column gave
XMTR fingers of 3.9 um against the 4.4 um of the tails it replicates. Its current
came out about 3 % low through the narrow-width effect, vbp sat 3 mV high, the
injectors took up the difference, and the gain at 7/1 fell to -0.51 dB at ss and
-0.52 dB at ff, 85 C, 1.08 V (``signoff run signoff/crossings.toml``). With seven
fingers of 4.46 um, vbp at ff, 85 C, 1.08 V is within 0.2 mV of the former column's
and the gain at 7/1 within 0.01 dB (a copy of the gain bench's deck at that corner).

2.10 Start-up judged against a fixed supply current
---------------------------------------------------

``make crossings`` read the start-up row as 1000 us at ss, -40 C with bcs resistors
and at ff, 85 C, 1.32 V with wcs resistors, although the common mode had settled
within 3.5 mV there. The bench took the supply current as settled when it was within
15 % of a design value, and the tail current follows the resistor corner, so the
current ended 16 % low and 19 % high there. The bench now times the supply current to
its own final level, within 10 % of the design value, and holds that final level
within 30 % of the design value, so a reference stuck at zero or at half current still
never settles. Two cases (``startup_high_bias``, 20 % high and settled, and
``startup_far_bias``, 35 % high and never settled) test the new range from above, as
``startup_low_bias`` and ``startup_half_bias`` do from below. The design value of the
bias and cmfb current rose to 85 uA with the faster vbp line.

2.11 Operating points of the drawn core
---------------------------------------

CI took 35 minutes against its 30-minute aim, and most of it went to the 49
operating points of each gain run. ngspice's first Newton attempt at each of them met
a singular matrix at the internal nodes of the kit's rppd resistors, and the gmin
stepping that followed took about 450 iterations. Each operating point now skips the
first attempt (``.option noopiter``), which saves about a quarter of its time.
Source stepping was faster still but failed at 2 of the 49 code pairs, and a larger
gmin step, a wider reltol, a node shunt (gshunt, rshunt) and a DC sweep from point to
point saved nothing, so none of them is used. The start-up and function transients
now take 20 ns steps instead of 5 ns, and the two-tone run 0.5 ns instead of 0.25 ns.
At tt on the extracted core (``signoff sim signoff/bobpga.toml BENCH --corner tt``)
the figures moved by at most 0.0003 dB of gain, 5 ns of settling and 0.0001 dB of
IM3.

A Newton attempt from zero at 1/1 and slow, run with gmin and source stepping turned
off, ends in NaN at every node. The kit's rppd model (r3_cmc) warns that the voltage
from its internal nodes to its body exceeds vmax, and KLU then finds the matrix
singular at the internal node of one such resistor or at the NOI node of a PSP
device. No node of the amplifier itself is left without a DC path once the
operating point is found, since a .nodeset of the whole 1/1 solution converges in 4
iterations. The same nodeset does not help at any other code pair. At 1/2, 2/1,
3/5, 6/6, 7/4 and 7/7 Newton still fails within 500 iterations and gmin stepping
takes 700 to 1400. Holding only the 143 nodes that agree within 20 mV between the
1/1 and 6/6 solutions fails at 1/1 as well. Code pins that follow the AC frequency
(``hertz``), so that one AC sweep steps the codes and re-solves the operating point
from the previous one, give the same gains but fall to gmin stepping at every point,
and crash ngspice with KLU. The gain bench was therefore left as it was; section 2.18
gives the start that replaced it, and the idle units' nodes that this paragraph
missed.

The two-tone transient has settled long before its measuring window. One slow run
measured over windows from 0.5 us to 2 us after the start, and IM3 moved by 0.003
dB. The bench now runs 1.5 us and measures from 0.5 to 1.5 us, and IM3 moved from
-42.548 to -42.552 dBc at tt, -41.871 to -41.869 at slow and -43.011 to -43.009 at
fast (``signoff sim signoff/bobpga.toml im3 --corner CORNER``, the former figures
from the same decks with the former window). ``signoff sim signoff/bobpga.toml im3
--corner slow`` took 128 s of CPU time before and 72 s after.

Two more starts were tried on the same 49 operating points at slow, in ngspice runs of
the gain deck on the extracted core of section 2.14. A DC sweep that ramps one code
pin in 16 steps from code 1/1 to 1/3 took 1718 iterations for 13 points, 1000 of them
at the one step where the pin's inverter switches and the unit turns on, so a ramp
from code to code saves nothing over a fresh operating point. A gmin factor of 5
instead of 10 (``.option gminfactor=5``) took 27570 iterations and 149 s of analysis
for the 49 pairs against 29962 and 173 s, with every gain the same to the last
printed digit (0.0351853 dB worst), and the gain bench now uses it.

The two-tone window was then shortened to 0.5 us after 0.25 us of settling, on the
reasoning that every sum and difference of the four tones is a multiple of 2 MHz.
At slow over 30 mismatch samples it read -15.6 to -51.0 dBc. The output offset under
mismatch, up to tens of mV at 7/1, is a DC term with 3.5 periods of the 7 MHz
demodulator in 0.5 us, so it leaks into the IM3 bins. The window is one whole 1 MHz
period again, after 0.25 us of settling. Over 6 mismatch samples at slow the 0.25 us
and 0.5 us settling read the same IM3 within 0.003 dB (-47.83 to -45.30 dBc,
``signoff sim signoff/bobpga.toml im3 --corner slow --samples 6`` on two copies).

2.12 Layout builds side by side
-------------------------------

A clean-clone run of ``.ci/run`` ended SIGNOFF FAIL on a revision that had passed
before. The build of a planted fault (``make layout`` in signoff's copy of the
project) died with FileNotFoundError on a module of the kit's PCell library. On
import the library writes each device module that it preprocesses to
``<temp folder>/<module>_pre.py`` and deletes it after loading, so two layout runs at
once (signoff's fault builds, and the configurations that CI runs side by side) take
each other's file. The verdict therefore depended on timing.

``layout/core.py`` now gives every run a temp folder of its own before it imports the
library, and removes it at exit. ``tests/test_layout_builds.py``, part of ``make
tests``, starts ``make layout`` in three scratch copies of the project at once, 30
times, and requires a GDS file from every build. With the fix taken out of
``layout/core.py`` it failed 8 of 90 builds (FileNotFoundError on
``via_stack_code_pre.py``), and with the fix it passed 90 of 90.

2.13 Signal current range of the G2 unit
----------------------------------------

At 7/1 the single G2 unit carries the whole output signal current and the offset
current of the seven G1 units. Full scale, the output swing at which THD at 1 MHz
reaches -40 dB, was about 194 mVpp at 7/1 and slow, next to the 200 mVpp test level
of the IM3 row. Past it the gain expands, because G2's transconductance falls as its
pair steers more of the tail.

The runs below change one thing at a time on the schematic at slow, 7/1. Each ran
``signoff sim signoff/bobpga.toml im3 --corner slow --schematic`` in a scratch copy
of the project with the one change, the same two-tone deck with a DC differential
offset at the source (7 mV, the 3-sigma G1 offset referred to the input, and 2 mV),
and a draft full-scale deck that raises a 1 MHz tone in 1 dB steps and reads THD from
harmonics 2 to 5. Where a change moves Gmu, the degeneration resistor was set again so
that the unit bench reads the same Gmu (276 to 282 uS against 280 uS) at slow.

The following table gives the figures of each run.

=====================================  ======  ======  ======  ======  =======  ======
Change at slow, 7/1                    IM3     IM3     IM3     full    THD at   full
                                       (dBc)   7 mV    2 mV    scale   200 mVpp scale
                                               offset  offset  7/1     7/1 (dB) 1/1
                                                               (mVpp)           (mVpp)
=====================================  ======  ======  ======  ======  =======  ======
none (present unit)                    -42.0   -26.9   -41.4   194     -39.3    273
bleeders removed, loads 24u/2u         -43.3   -39.0   -42.9   206     -40.6    372
canceller removed                      -39.1   -26.9   -38.7   171     -36.8    279
ideal common-mode sense in the cmfb    -42.0   -26.9   -41.4   194     -39.4    278
input switches as 1 ohm resistors      -42.0   -26.8   -41.4
pair 12u/0.13u, XRD l=20u              -45.3   -30.5   -44.6   220     -42.4    293
tails 18u/1u (+17 %), XRD l=18u        -51.0   -44.9   -50.4   269     -48.1    348
=====================================  ======  ======  ======  ======  =======  ======

The full-scale run with resistors for switches found no operating point and was
stopped. The cmfb's sense and the input switches cost nothing. The 3-sigma offset
takes 15 dB off IM3 with the bleeders in place, and 4 dB without them, because with
the offset the signal peak cuts off the cascode (17.5 uA, tail less bleeder) before
the pair reaches the end of its tail. Without that cut-off the limit is the pair,
whose steering is set by its tail against Gmu. The canceller helps. Its tail-limited
negative conductance falls at large swing, so the load conductance rises and partly
offsets the expansion of G2. More degeneration at the same Gmu gives 3 dB, and 17 %
more tail current with the resistor raised to hold Gmu gives 9 dB, as it raises the
degeneration and the cascode current together.

2.14 A unit with a larger signal range
--------------------------------------

Full scale goes with the tail current over Gmu, and Gmu is held by the bandwidth at
7/1, so the unit takes more tail current within the power budget and more
degeneration with it. The unit changes as follows.

- The tails are 18u/1u instead of 16u/1u and carry 28.6 uA at tt (27.4 uA at slow),
  17 % more, from the same vbn.
- XRD is 2u by 16u (2.1 kohm) instead of 14u. It is the longest resistor that leaves
  20 MHz of bandwidth at ff with wcs resistors on the extracted core (section 2.15).
- The bleeders are 6u/2u (5.5 uA) instead of 8u/2u (7.3 uA), and the loads 22u/2u
  instead of 16u/2u, so the cascode carries 23 uA at tt instead of 17.7 uA and the
  injectors stay near 3 uA.
- The canceller is 0.18u/1u on a 0.41u/3u tail (was 0.15u and 0.34u) for the
  conductance of the wider loads.
- XCT is 7.0 um a side (73 fF) for the gate charge of the wider tails.

The canceller was first 0.19u on a 0.43u tail. The sign-off of the amplifier then read
an output conductance of 2.02 % of the code-1 G2 unit's gm at 7/1 and tt, against the
2 % of the project row, because the canceller cancelled more than the loads' own
conductance at 27 C. At 0.18u on a 0.41u tail the model bench reads 1.65 % at tt
(``signoff sim signoff/bobpga.toml model --corner tt`` on a scratch copy). The same
change moves g up at 85 C and 1.08 V, so the input common-mode range of section 2.16
was narrowed from 40 to 35 mV to keep the window row within 0.5 dB there.
- In the bias, XMNC (2.8u), XMCR (33u) and XMCD (4.7u) hold the replicas at the new
  densities of the unit, and XRDS is 37.3u so that the pair and the cascode share the
  room at ff, 85 C, 1.08 V.

Removing the bleeders and widening the loads instead (24u or 28u) put 80 to 120 fF
more on each output at 7/1 (unit bench at slow), which the bandwidth at ff with wcs
resistors cannot take. The same current taken up by the injectors instead of wider
loads left them at about 8 uA each, at the edge of their room at 85 C.

The following table gives the unit bench on the schematic with vocm at 0.72 V and the
first canceller (``signoff sim signoff/bobpga.toml unit --corner CORNER`` and
``signoff sim crossings/bobpga.toml unit --corner CORNER``). The margins are those of section 1, at
the 50 mV signal peak.

================  ======  ======  ======  ======  ======  ======  ======  ======
Figure            tt      slow    fast    ss 85   ff 85   ff -40  ss res  ff res
                                          1.08 V  1.08 V  1.08 V  bcs     wcs
================  ======  ======  ======  ======  ======  ======  ======  ======
itail (uA)        28.6    27.4    30.7    27.0    29.7    29.5    34.6    23.9
Gmu (uS)          275     291     270     247     265     309     349     223
g / Gmu (%)       -0.24   -0.20   -0.12   0.41    0.41    -0.34   -0.15   -0.15
tail margin (V)   0.054   0.002   0.107   0.014   0.109   0.094   -0.016  0.128
pair margin (V)   0.047   0.085   0.011   0.049   0.000   0.039   0.088   0.000
cascode margin    0.090   0.186   0.001   0.076   0.012   0.125   0.182   0.009
load margin (V)   0.230   0.143   0.323   0.087   0.085   0.140   0.128   0.340
Cout at 7/1 (fF)  401     409     506     429     515     410     406     481
================  ======  ======  ======  ======  ======  ======  ======  ======

A first cut with XRD at 18u and 20u loads with 8u bleeders gave IM3 -53.1 dBc and
full scale 280 mVpp at 7/1 and slow on the schematic, but less than 20 MHz at ff with
wcs resistors once the core was drawn and extracted, so the resistor was shortened
(section 2.15).

2.15 Full scale against bandwidth
---------------------------------

A unit with XRD at 20u met the 280 mVpp full scale at slow on the schematic (310
mVpp) and gave 18.8 MHz at ff with wcs resistors once the core was redrawn and
extracted, against 21.2 MHz on the schematic. The extracted core adds about 0.2 pF of wiring to each output (the
capacitance of the extracted netlist on outp and fbn), and without that wiring the
same extraction gives 21.7 MHz. The one G2 unit at 7/1 can steer at most its tail
current, so full scale goes as I0 / Gmu, while the bandwidth at 7/1 goes as Gmu over
the output capacitance. Their product goes as I0 / Cout. I0 is held by the power row
(1.073 mW at 7/7 and tt on the schematic against 1.1 mW), and Cout is the 1 pF of the
ADC, about 0.5 pF of units and the core's wiring.

Three attempts traded the two on the extracted core. Each figure is from ``signoff
sim signoff/crossings.toml bandwidth --corner ff_res_wcs`` and ``signoff sim
signoff/bobpga.toml fullscale --corner slow`` on a scratch copy of the project with
the change drawn by ``layout/core.py``, vocm at 0.72 V.

======================================================  =========  ==========
Unit (tails 18u, bleeders 6u and loads 22u unless       bandwidth  full scale
stated)                                                 ff res     7/1, slow
                                                        wcs (MHz)  (mVpp)
======================================================  =========  ==========
(1) pair 6u, XRD 14u                                     21.79      239
(1) pair 6u, XRD 16u                                     20.75      263
(1) pair 6u, XRD 18u                                     19.87      287
(1) pair 6u, XRD 20u                                     19.01
(2) pair 12u, XRD 18u                                    21.94      257
(2) pair 12u, XRD 20u                                    20.91      281
(2) pair 12u, XRD 22u                                    19.94      305
(3) pair 12u, XRD 20u, bleeders 3u, loads 25u            20.47      286
(3) pair 12u, XRD 21u, bleeders 3u, loads 25u            20.00      299
======================================================  =========  ==========

A wider pair (attempt 2) raises the degeneration at the same Gmu and gains about 5 %
of the product, but it lowers the pair's VGS by about 30 mV. With the pair replica of
the bias widened to match, the cascode margin at the 50 mV peak fell to -0.035 V at
fast and g / Gmu rose to 0.52 % at ff, 85 C, 1.08 V (unit bench). Full scale at 7/1 is
also lowest at ff with wcs resistors and at ff, -40 C, not at slow: with the 12u pair
and XRD at 20u it read 255 mVpp at ff with wcs resistors and 270 mVpp at ff, -40 C and
at tt (``signoff sim crossings/bobpga.toml fullscale --corner CORNER``). Less bleed
(attempt 3) widens the full scale at 1/1 (410 against 367 mVpp at slow) but not at
7/1, where the pair and not the cascode sets it.

No attempt gives 280 mVpp at every corner with 20 MHz at ff with wcs resistors. The
unit keeps the 6u pair and XRD at 16u. Its full scale at each corner, and the row in
signoff/pending, are in section 4. The next lever is the output capacitance: the
core's wiring and the six idle G2 units at 7/1, whose cascode sources section 2.18
finds to be most of it at 85 C.

2.16 Common-mode window and input range
---------------------------------------

The window of section 1 is set by saturation margins. The gain row is the better
judge, and the window bench (``bench/window.sp``) reads the gain error at 7/1 with
vocm or the input common mode moved by ``alterparam`` in the deck itself. The
following table gives its figures on the extracted core for three nominal values of
vocm, each with vocm 30 mV either side and the input 50 mV either side of the
nominal (``signoff sim signoff/bobpga.toml window`` and ``signoff sim
crossings/bobpga.toml window`` at each corner, on scratch copies with vocm.inc and
the edges changed). Each cell gives the worst gain error in dB of the four edges.

==========  ======  ======  ======  ======  ======  ======  ======  ======
vocm (V)    tt      slow    fast    ss 85   ff 85   ff -40  ss res  ff res
                                    1.08 V  1.08 V  1.08 V  bcs     wcs
==========  ======  ======  ======  ======  ======  ======  ======  ======
0.69        0.218   0.229   0.110   -0.500  -0.535  0.310   -0.499  0.147
0.72        0.181   -0.146  0.091   -0.842  -0.865  0.228   -0.390  0.128
0.745       0.145   -0.381  0.074   -1.253  -1.225  -0.350  -0.742  0.110
==========  ======  ======  ======  ======  ======  ======  ======  ======

At 85 C and 1.08 V the gain falls by about 9 dB/V of vocm, because the loads, which
now carry 20 uA, run out of room under the supply, and by about 4 dB/V of input common
mode above vocm, because G1's pair and cascode share the room that the input takes
from them. With the tails at bcs resistors (34.6 uA) the gain falls as the input
common mode drops, because the tails leave saturation. vocm is therefore 0.69 V. The
window bench moves one edge at a time and holds 0.5 dB at every corner with vocm at
0.67 and 0.71 V and the input within 35 mV of vocm (section 4). With both edges moved
at once on the unit of section 2.20, the input 35 mV below a vocm of 0.67 V reads
-0.584 dB at ss, -40 C, 1.08 V with bcs passives, so the datasheet also bounds the
input common mode at 0.655 V, where the same corner reads -0.050 dB (datasheet,
section 3). The +-50 mV window and +-100 mV input range that were aimed at are not
reached with this stack on a 1.08 V supply.

2.17 Start-up bench on the new unit
-----------------------------------

The sign-off of the new unit gave no start-up figure at slow. At 7/7 the transient
stopped 0.34 us after the pd release edge with "timestep too small" at inp, every
time on the same deck. With the step held to 10 ns the same run settles in 3.66 us
(``signoff sim signoff/bobpga.toml startup --corner slow``), so the bench holds the
step to 10 ns at 7/7 only and keeps 20 ns at 1/1 and 7/1, where the run is otherwise
twice as long.

``make crossings`` then read 1000 us at ss with bcs resistors at every code. The
bench judges each window against a design supply current, and that still assumed 50
uA per unit from the old 25 uA tails. The larger tails draw 34.6 uA there, so the
current sat 30 % above the old design value, on the edge of the bench's 30 % range.
The design current is now 57.5 uA per unit and 88 uA for the bias and cmfb (the
slope and intercept of the supply current at tt over 1/1, 7/1 and 7/7), given as
parameters that the bench's test cases pin to the values they were worked out for.
Start-up at ss with bcs resistors is then 2.97 us (``signoff sim crossings/bobpga.toml
startup --corner ss_res_bcs``).

2.18 Floating nodes of idle units, and the gain bench's operating points
-----------------------------------------------------------------------

Section 2.11 found no node without a DC path. That was wrong for idle units. In an
idle unit the tails and the pair are off, so the pair's sources (sp and sn, joined
through XRD), the canceller's source sx and the cascode sources dp and dn are reached
only by the leakage of the devices around them, which at -40 C is below ngspice's
gmin. They showed up once the gain came from two operating points a pair instead of
one AC run (below): repeating the same operating point moved the cascode sources of
the idle units by 75 mV and the differential output by 0.2 uV, and at mismatch
sample 3 at slow the gain at 4/1 read 12.0764 dB from the slope against 12.0731 dB
from two operating points found from zero and 12.0730 dB by AC at 10 Hz. At sample 19
one operating point took 600 Newton iterations to settle.

Three holds were tried, each drawn by ``layout/core.py`` and extracted
(``signoff run signoff/core.toml`` PASS each time):

- The cascode sources held at their outputs by an NMOS switch on enb, so that an idle
  cascode carries nothing. The bandwidth at 7/1 and fast fell from 24.1 to 23.3 MHz
  (``signoff sim signoff/bobpga.toml bandwidth --corner fast``): through the switch,
  each idle cascode source's capacitance joins the output.
- dp, dn, sp and sx all held at vdd by PMOS switches on en. Repeated operating
  points then agreed, and the bandwidth at 7/1 rose to 32.8 MHz at fast and to 25.5
  MHz at ff with wcs resistors (from 20.5, ``signoff sim signoff/crossings.toml
  bandwidth --corner ff_res_wcs``). Most of an idle unit's output capacitance at
  85 C is therefore its cascode source, reached through the weakly conducting idle
  cascode, whose gate at vcas (0.78 V) lies 0.09 V above the outputs. But the
  full-scale bench stopped at ff with wcs resistors at 1/1, where THD was -39.1 dB
  already at its first step (``signoff sim signoff/crossings.toml fullscale --corner
  ff_res_wcs``): with its source at vdd, an idle cascode conducts into an output swung
  below vocm. With XRD lengthened to 20u on top, full scale at 7/1 reached 282.7 mVpp
  at slow, 277.9 at ss with bcs resistors and 301.1 at ff, -40 C, with 23.7 MHz at ff
  with wcs resistors, and 1/1 stopped the same way at ff with wcs resistors.
- sp and sx held at vdd (XS17, XS18), with the cascode sources left floating as
  before. This is the unit now. The pair and the canceller are then reverse biased
  in an idle unit and only the tails carry leakage, from vdd to vss. Repeated
  operating points agree within 1e-11 V, and none of the 31 gain runs at slow needed
  more than a clamped start (``signoff sim signoff/bobpga.toml gain --corner slow``).
  The held sx has a cost at large swings: the idle canceller, its gates on the
  outputs, then conducts from sx into the lower output. At fast, full scale at 1/1 is
  336.7 mVpp with XS18 and 369.0 mVpp without it, and at 7/1 286.7 against 275.9
  (``signoff run signoff/bobpga.toml``, and ``signoff sim signoff/bobpga.toml
  fullscale --corner fast`` on a copy without XS18). Without XS18, 2 of the 30 gain
  runs at slow failed, their released points falling to a fresh operating point that
  ngspice could not find, and 2 more needed gmin stepping. Full scale at 1/1 stays
  above 7/1 at every corner (section 4), so the full-scale row is not moved, and
  XS18 stays.

The cascode sources stay the lever for both bandwidth and full scale (section 2.15):
held at vdd, they take a quarter of the output capacitance at 85 C off the outputs,
but only if the idle cascode is switched off at its gate. That needs a cascode gate
per unit switched between vcas and vss, and about 250 fF of gate charge supplied on
each enable like XCT and XCL supply the tail and load gates'. It is not built.

From zero, every operating point of the drawn core takes about 500 Newton iterations
of gmin stepping. The gain bench is now a command bench, ``bench/gain.py``. It finds
four operating points from zero (``bench/gain_ref.sp``, at 1/1, 2/3, 4/2 and 7/7,
where every code bit is on in some and off in others and no two bits follow the
same or the opposite pattern). Each node of the amplifier then gets the code bit
whose on and off pattern fits its four voltages best, with its voltage in either
state, or else a plane in the two codes where that fits much better. ``bench/gain.sp``
runs one three-point DC sweep for each pair: the first point holds every node at its
prediction for the pair through a clamp of 1 S, and the next two release the clamps,
which then carry no current, and apply +-delta about vocm at the input (0.25 mV times
b / a, so the output moves +-0.25 mV). The gain is the slope between the two, with
reltol 1e-7 and vntol 1 nV, since it is a difference of two operating points. At the
nominal slow corner the four references take 1921 Newton iterations and the 49 pairs
641, 25 s of CPU time in all on one core, against 30886 iterations and 161 s for the
former deck on the same extraction (the gain folder of ``signoff run
signoff/bobpga.toml``, both decks run again with ngspice's rusage). The deck without
clamps gives the same gains (``tests/test_gain_bench.py`` checks this
with clamps 0.1 V off every node of a stand-in), each pair starting from gmin
stepping instead.

The DC slope and the former AC gain at 100 kHz agree within 0.0002 dB at all 49 pairs
on the nominal slow corner and on mismatch samples 3, 7, 11, 19 and 28 (the former
deck run on the same extraction; it prints six digits). The amplifier's pole lies
above 20 MHz, so the DC gain is the gain in band.

2.19 Wire resistance of the one-row core
----------------------------------------

The first drawn core was one row of sixteen unit slots, 656.8 um long. vdd and vss
were Metal4 buses 0.6 um wide and 520 to 585 um long, each fed from its pin at the
left end, and each unit reached each rail through one via3. By hand vss rose 4 to 26
mV along the row at 7/7. The tails' gates are referred to the bias, so each unit's
tail current followed its local rail. The sign-off extraction holds capacitance only,
so no run saw this. ``make rc`` (below) on that core read the gain error at tt 0.259
dB against 0.149 dB with capacitance only, the bandwidth at 7/1 at ff with wcs
resistors 18.74 MHz against 20.46 MHz, and the output common mode no longer settled
after a code step (1000 us at tt and fast).

The core is now drawn in two rows of nine slots around a channel of Metal4 buses
(datasheet, section 6). The upper row is mirrored, so both rows turn their loads and
outputs to the channel, and the output buses sit in the middle of it. The upper row
stands two lane pitches to the right of the lower one, so that no lane of one row
meets a lane of the other in the channel. The first drawing had both rows at the same
x, and LVS found a0 shorted to b0, a1 to b1, a2 to b2 and each input to a G2 input:
where a G1 unit sits above a G2 unit, their enable and input lanes ran down and up
the same track of the channel to different buses. ``layout/core.py`` now stops with
an error when two lanes of different nets would meet. The G1 inputs have a bus across each row at
the upper end of their lanes, joined left of the array, because lanes to the channel
would run beside the outputs through the cascode and load rows. The rails are
TopMetal1 straps 4 um wide over the channels of the tails (vss) and of the loads and
bleeders (vdd) of each row. Each unit rises to them through 5 (vss), 7 and 8 (vdd) via
stacks from its Metal2 rail tracks, and TopMetal2 spines 6 um wide join the straps at
both ends of the array, with a pin on each spine. At each end the vdd spine stands
3 um from the array and the vss spine 5 um beyond it: two TopMetal2 lines, one over
5 um wide, side by side for more than 50 um need 5 um of space (TM2.bR), and the
spines run beside each other for 54.6 um. ``layout/core.py`` reads the devices
of the unit and the cmfb from their netlists.

The drop by hand uses the kit's Magic coefficients: TopMetal1 18 and TopMetal2 11
mohm/sq, Metal2 to Metal5 88 mohm/sq, Metal1 110 mohm/sq, 9 ohm a via1 to via4,
2.2 ohm a TopVia1 and 1.1 ohm a TopVia2. At 7/7 and tt a unit draws 57.4 uA from
vss (two tails of 28.6 uA and the canceller's) and 57 uA into vdd (loads 2 x 20 uA,
bleeders 2 x 5.5 uA, injectors 2 x 3 uA), and a row of seven units 0.40 mA. The
following table gives the drop from a pin to the tail sources of the centre unit,
where a strap fed from both ends drops most.

==========================================================  ==========  ==========
Piece                                                       both ends   one end
==========================================================  ==========  ==========
TopMetal2 spine, 6 um wide, 76 um from the pin to a strap   0.03 mV     0.06 mV
TopVia2, 6 cuts where the strap meets the spine             0.04 mV     0.07 mV
TopMetal1 strap, 4 um wide, 336 um, 0.40 mA spread along    0.08 mV     0.30 mV
5 stacks of via2, via3, via4 and TopVia1 (29.2 ohm each)    0.34 mV     0.34 mV
Metal2 rail track, at most 4 um to a stack                  0.03 mV     0.03 mV
via1 and Metal1 stub of a tail's middle source strip        0.14 mV     0.14 mV
sum                                                         0.66 mV     0.94 mV
==========================================================  ==========  ==========

The loads' side is lower (0.35 mV both ends): the load track has 8 stacks for the
loads' 40 uA. The cmfb takes its 35 uA of vss from the right-hand spine through a
Metal4 bus 0.6 um wide and 51 um long (at most 0.26 mV), a stack of 9 via4, 4
TopVia1 and 3 TopVia2 cuts (0.07 mV) and its own Metal3 lane, 15 um from the bus to
the track of its vcp sink (0.22 mV), about 0.6 mV in all. Every drop is below the 2 mV
allowed.

Moving the output buses from one long row into the channel did not by itself cut the
output capacitance. The wiring capacitance of each output node (outp with fbn, outn
with fbp, from ``signoff extract signoff/core.toml core``) was 174 and 188 fF on the
one-row core, 190 and 200 fF with every lane run to the channel, where the G1 input
lanes passed 1.8 um from the output lanes for 37 um in every unit, and 180 and 190 fF
with the input buses across the rows. The two nodes differ by 10 to 14 fF on both
cores, most of it from nets inside the unit, whose two halves are not drawn as
mirror images (49.7 against 57.4 fF to the unit's internal nets). The bandwidth at
7/1 is 23.9 MHz at fast and 20.36 MHz at ff with wcs resistors (``signoff sim signoff/bobpga.toml bandwidth
--corner fast``, ``signoff sim crossings/bobpga.toml bandwidth --corner ff_res_wcs``),
against 24.0 and 20.46 MHz on the one-row core.

``make rc`` runs the gain, bandwidth and function benches at tt, fast and ff with wcs
resistors twice on the same GDS files: once as signed off, with capacitance only,
and once on copies of the configurations in which the core and the bias are
extracted with wire resistance (9361 resistors in the core) and signoff's time-outs
are three times longer. On the core of this section and the unit of section 2.18
every row held with wire resistance, the gain error moved by at most 0.012 dB and
the bandwidth by 1.7 % (20.10 MHz at ff with wcs resistors), and the record ended
PASS in 43.4 minutes and 130 CPU-minutes. Its record (``build/rc/record.txt``, written
by ``tools/rc_record.py``) on the unit of section 2.20 is in the following table. The
function bench prints t_out once for each window whose common mode crosses 15 mV, a
different number of times with and without resistance, so those values are listed
apart and not paired. The record ends PASS; it took 62 minutes with three runs at a
time, beside a clean-clone ``.ci/run`` on the same 8 cores, and its CPU time was not
measured.

The gain bench at fast with wire resistance is fragile. On this drawing it finishes
in about a minute, as with capacitance only. On the drawing before the latch-up taps
of section 6.5 and the 5 um spine space of this section, which moved no signal net by
more than 0.11 fF in the capacitance extraction, it gave no figure: the clamped start
of the first pair, 1/1, settled, but at the next pair, 1/2, dynamic and true gmin
stepping and source stepping all failed, leaving ngspice in its transient fallback,
and the command had not finished after 90 minutes. Why was not found.

==========================================  ==========  ========  ========  =======
Row                                         Corner      c         rc        change
==========================================  ==========  ========  ========  =======
gain error, 49 pairs (dB)                   tt          0.0680    0.0755    +0.008
gain error, 49 pairs (dB)                   fast        -0.0834   -0.0761   +0.007
gain error, 49 pairs (dB)                   ff res wcs  -0.0618   -0.0556   +0.006
bandwidth at 7/1 (MHz)                      tt          27.54     27.09     -1.6 %
bandwidth at 7/1 (MHz)                      fast        24.21     23.84     -1.6 %
bandwidth at 7/1 (MHz)                      ff res wcs  20.60     20.33     -1.3 %
function gain error (dB)                    tt          0.1068    0.1088    +0.002
function gain error (dB)                    fast        -0.0534   -0.0539   -0.000
function gain error (dB)                    ff res wcs  -0.0643   -0.0650   -0.001
common-mode settling after a step (us)      tt          0.512     0.558     +9 %
common-mode settling after a step (us)      fast        0.447     0.487     +9 %
==========================================  ==========  ========  ========  =======

The same target on the one-row core, with the core alone extracted with resistance
and the bias as a schematic, had moved the gain error by up to 0.120 dB and the
bandwidth by up to 10.9 %, missed 20 MHz at ff with wcs resistors (18.74 MHz), and
the output common mode had not settled after a code step (90 mV off vocm at the end
of the run at tt).

The bandwidth at ff with wcs resistors keeps 1.6 % above its row with wire
resistance, and 3.0 % with capacitance only (section 2.15).

2.20 Gain at 7/1 with the passives against the transistors at the supply and temperature ends
---------------------------------------------------------------------------------------------

The crossing corners first crossed the passives only at -40 C and 1.08 V and at 85 C
and 1.32 V. Three more corners swap the supply and temperature ends: ss with bcs
passives at 85 C and 1.08 V (``ss_hot_low_bcs``), and ff with wcs and with bcs passives
at -40 C and 1.32 V (``ff_cold_high_wcs``, ``ff_cold_high_bcs``). On the unit of
section 2.18 the gain at 7/1 read -0.549 dB at the first and +0.516 dB at the second
(``signoff run signoff/crossings.toml`` on a copy with the three corners), and the
function and window rows missed there too (-0.537 to +0.578 dB and -0.808 to +0.557
dB).

At 7/1 the gain error is close to 8 g / Gmu, where g is the conductance that one
enabled unit puts on each output. A scratch deck split g into its branches: the
amplifier at 7/1 on the schematic (whose DC gain agrees with the gain bench on the
extraction within 0.001 dB at every corner tried), zero-volt sources in the drains of
the load, injector, cascode and canceller of one G1 unit, and an AC current across
the outputs. The following table gives each branch's current over its output's
voltage, in uS.

=====================  ======  ======================  ======================
Branch                 tt      ss, 85 C, 1.08 V, bcs   ff, -40 C, 1.32 V, wcs
=====================  ======  ======================  ======================
load                   1.03    1.79                    0.79
injector               0.22    2.10                    0.11
cascoded pair          1.10    1.34                    0.81
canceller              -2.93   -2.64                   -3.62
sum                    -0.58   +2.59                   -1.91
=====================  ======  ======================  ======================

The loads and injectors lose room under the outputs as the supply falls, the injectors
and the cascoded pairs conduct more as the temperature rises, and the canceller's gm
grows as the temperature falls. The injector (2u by 3u) carried 5.5 uA with 0.41 V of
saturation voltage at ss, 85 C, 1.08 V with bcs passives, where the tails run 22 %
above typical, and sat at the edge of triode under the 0.39 V left to it.

Four changes were tried, each drawn by ``layout/core.py``, extracted and run with
``signoff sim signoff/bobpga.toml BENCH --corner CORNER`` and ``signoff sim
crossings/bobpga.toml BENCH --corner CORNER`` on a scratch copy of the project. The
following table gives the range of the gain error at 7/1 over tt, slow, fast and the
eight crossings, full scale at fast and at ff, 85 C, 1.08 V (the two corners where it
met its row), and IM3 at slow.

=============================================  ===============  ========  ========  ======
Unit                                           gain at 7/1      full      full      IM3
                                               (dB)             scale     scale     slow
                                                                fast      ff 85 C   (dBc)
                                                                (mVpp)    1.08 V
=============================================  ===============  ========  ========  ======
before                                         -0.549 to 0.516  286.6     300.9     -46.9
(1) injectors 3u by 2u                         -0.291 to 0.493  277.9     275.6     -47.2
(2) as (1), canceller 0.15u, tail 0.34u by 3u  -0.384 to 0.370  272.9     270.9     -46.1
(3) as (1), canceller tail 0.6u by 6u          -0.342 to 0.341  276.7     274.3     -47.2
(4) as (3), cmfb XMP2 26u                      -0.329 to 0.353  284.6     279.5     -46.8
=============================================  ===============  ========  ========  ======

The injectors of (1) keep their 6 um2 of gate, so vcp carries the same load, and at
W/L 1.5 their saturation voltage at ss, 85 C, 1.08 V with bcs passives falls from 0.41
to 0.29 V, leaving 0.1 V of room. That halves the spread of g at 1.08 V, but at -40 C
and 1.32 V, where the canceller outweighs the rest, the gain stays near +0.5 dB, and
the function bench reads about 0.07 dB more there. (2) centres the gain with a weaker
canceller and costs 1 dB of IM3 at slow: the canceller's negative conductance falls
at large swing and offsets part of G2's expansion, so a weaker one offsets less. (3)
keeps the canceller and lengthens its tail. Against its share of the unit's tail at
tt (1/103), the 6u tail draws 1.16 and 1.14 times as much at ss and ff, -40 C, and
0.95 and 0.92 times at ss and ff, 85 C. The 3u tail drew 0.95, 1.24, 0.90 and 1.06
times its share at tt (1/88). The longer tail follows the rest of g better and centres
the gain at the full canceller strength, and IM3 holds.

Full scale at fast and at ff, 85 C, 1.08 V is set by the room of the G2 pair, which
falls as the output common mode rises. The wider injectors need less gate drive, so
vcp and the cmfb's ctl node sit about 0.15 V higher, and through the cmfb's finite gain
the output common mode rose by 6 to 12 mV at 85 C (operating points of the scratch
deck). A source of 8 mV in series with the cmfb's vocm input showed the cost: the unit
before read 278.0 mVpp at fast with its outputs 8 mV higher, and (1) read 286.6 mVpp
with them 8 mV lower. In (4) XMP2 of the cmfb is 8 % wider than XMP1, which sets the
output common mode about 6 mV lower at every corner, within 4 mV of where it sat
before. This is the unit now.

On the unit now the gain at 7/1 lies within -0.329 to +0.353 dB over tt, slow, fast
and the eight crossings, so g / Gmu lies within -0.5 to +0.5 %. The schematic scratch
deck over 81 corners (tt, ss and ff, typical, bcs and wcs passives, 1.08, 1.2 and
1.32 V, -40, 27 and 85 C) gave -0.329 to +0.375 dB, the highest at ss with wcs
passives, -40 C, 1.32 V, where the unit before read +0.365 dB. That corner
(``ss_cold_high``) is now a crossing too, and reads +0.375 dB of gain, +0.440 dB in
the function bench and +0.391 dB at the edges of the window.

Every row of ``signoff/bobpga.toml`` and ``signoff/crossings.toml`` holds at every
corner where it held before, except full scale at ff, 85 C, 1.08 V, which falls from
300.9 to 279.5 mVpp and misses 280 by 0.5 mVpp. At the other corners full scale moves
by -1.8 to +0.1 % (242.4 mVpp at slow against 243.6). The full-scale row stands in
signoff/pending. The bandwidth at 7/1 at ff with wcs resistors rose from 20.36 to 20.60
MHz, the output conductance row reads 0.74 to 1.66 % (0.58 to 1.65 % before), and the
offset sigma at 7/1 fell from 2.37 to 2.06 mV (``signoff run signoff/bobpga.toml`` and
``signoff run signoff/crossings.toml``).

3. Open budgets
===============

These figures miss a design target of the plan, or sit close to one, but miss no row
of the specification.

- The output common-mode error in the function bench is -7.9 to +3.7 mV over the
  windows at the three sign-off corners and the nine crossings on the extracted core
  (``signoff run signoff/bobpga.toml`` and ``signoff run signoff/crossings.toml``),
  inside the 15 mV target. The cmfb sets it about 6 mV below vocm (section 2.20). On the schematic with the first charge caps it had been
  6.4 to 12.2 mV at slow.
- The cmfb now draws 29 to 40 uA against the 20 uA of the plan, because its vcp
  follower sinks 32 uA, and the vbp column of the bias carries 44 uA (section 2.9).
  Power at 7/7 and tt is 1.07 mW on the extracted core (``signoff run
  signoff/bobpga.toml``), 2.6 % inside the 1.1 mW row, so the tail current cannot
  grow further without taking current from the bias or the cmfb. At ss with bcs
  resistors, where the tails carry 34.6 uA, it is 1.15 mW (``make crossings``), and the
  specification states power at typical only.
- vbn and vcas can source only their own bias currents, 12.5 uA and 6.25 uA, against
  the 20 uA of the plan. The charge caps of each unit now supply most of the gate
  charge on a code step.
- IM3 at 7/1 is -46.8 to -47.9 dBc at the three sign-off corners and -45.3 to -49.4
  dBc at the crossings on the extracted core. The -46 dBc stretch row is missed at ff
  with wcs resistors only. Over 30 mismatch samples at slow IM3 is -43.4 to -47.7 dBc
  (``signoff run signoff/bobpga.toml``).
- Full scale misses its 280 mVpp row at most corners (section 2.15), and the
  bandwidth at ff with wcs resistors is 20.60 MHz, 3.0 % above its row (20.33 MHz
  with wire resistance, section 2.19).
- The gain operating points were the cost of CI, about 560 Newton iterations of gmin
  stepping at each of the 49 code pairs of every gain run (section 2.11), and two
  clean-clone runs of ``.ci/run`` took 197 and 235 CPU-minutes. The gain bench now
  starts each pair from clamps (section 2.18), and two clean-clone runs of ``.ci/run``
  on the one-row core took 138.3 and 144.5 CPU-minutes, 23.6 and 25.6 minutes on 8
  cores. With the two-row core, the drawn bias and nine crossing corners, a
  clean-clone run alone on 8 cores took 187.5 CPU-minutes and 28.2 minutes, within
  the 200 CPU-minutes but with 6 % to spare (README).
- The stack margins at ff 85 C and 1.08 V and at ff with wcs resistors are 0.000 to
  0.012 V at the 50 mV peak (section 2.14), with no room left to spare, so the
  window at 85 C and 1.08 V ends 20 mV above vocm (section 2.16).

4. Crossings
============

``signoff run signoff/crossings.toml`` holds the function, gain and bandwidth rows,
the settling after a code step, IM3, full scale, the overload rows and the gain at
the edges of the common-mode window at nine corners that the three sign-off corners
leave out, on the extracted core and bias, and CI runs it. The corners are those of
``crossings/corners.toml``: ss and ff at 85 C and 1.08 V, ff at -40 C and 1.08 V, ss at
-40 C and 1.32 V, and five with the passives (wcs or bcs) opposite to the transistors.
The following table gives the figures of its run in ``.ci/run`` on the unit of
section 2.20, with vocm at 0.69 V.

======================  ======  ========  =========  =======  =====  ======  ======
Corner                  gain    function  bandwidth  cm step  IM3    full    window
                        (dB)    (dB)      (MHz)      (us)     (dBc)  scale   (dB)
                                                                     (mVpp)
======================  ======  ========  =========  =======  =====  ======  ======
ss, 85 C, 1.08 V, wcs   -0.214  -0.188    25.3       0.64     -48.7  248     -0.281
ff, 85 C, 1.08 V, bcs   -0.329  -0.289    25.0       0.50     -46.4  279     -0.400
ff, -40 C, 1.08 V, bcs  +0.084  +0.138    30.9       0.48     -47.2  246     +0.124
ss, -40 C, 1.08 V, bcs  +0.087  +0.156    35.9       0.54     -46.1  242     -0.174
ff, 85 C, 1.32 V, wcs   -0.062  -0.064    20.6       0.37     -45.3  255     -0.109
ss, 85 C, 1.08 V, bcs   -0.291  -0.260    31.0       0.58     -49.4  263     -0.389
ff, -40 C, 1.32 V, wcs  +0.353  +0.409    25.5       0.29     -46.6  236     +0.393
ff, -40 C, 1.32 V, bcs  +0.318  +0.374    30.7       0.42     -47.4  247     +0.346
ss, -40 C, 1.32 V, wcs  +0.375  +0.440    29.2       0.43     -46.7  242     +0.391
======================  ======  ========  =========  =======  =====  ======  ======

Full scale misses its 280 mVpp row at every crossing (section 2.15) and stands in
signoff/pending. The stretch row of IM3 is missed at ff with wcs resistors only. The
overload rows gave the following figures at the same corners.

======================  =================  =============  ================
Corner                  overload recovery  lowest output  vdd less highest
                        (dB)               (V)            output (V)
======================  =================  =============  ================
ss, 85 C, 1.08 V, wcs   -0.0007            0.350          0.183
ff, 85 C, 1.08 V, bcs   +0.0000            0.450          0.189
ff, -40 C, 1.08 V, bcs  -0.0004            0.387          0.134
ss, -40 C, 1.08 V, bcs  -0.0004            0.259          0.154
ff, 85 C, 1.32 V, wcs   +0.0000            0.480          0.222
ss, 85 C, 1.08 V, bcs   -0.0001            0.356          0.202
ff, -40 C, 1.32 V, wcs  -0.0006            0.431          0.146
ff, -40 C, 1.32 V, bcs  -0.0006            0.437          0.164
ss, -40 C, 1.32 V, wcs  -0.0005            0.315          0.165
======================  =================  =============  ================

``make crossings`` runs every bench at the crossing corners, without mismatch. Its run
on the unit of section 2.18 and the one-row core, with the bias as a schematic, at the
five crossings of that time, met every row of the specification at all five except power at ss, -40 C with bcs resistors
(1.150 mW, where the tails carry 34.6 uA; the specification states power at typical
only), and missed the stretch row of IM3 at ff with wcs resistors (-45.3 dBc). The
following table gives the range of each figure over the five corners.

================================  ==========  ==========
Figure                            least       greatest
================================  ==========  ==========
function (dB)                     -0.314      0.247
gain (dB)                         -0.346      0.193
bandwidth (MHz)                   20.5        36.5
IM3 (dBc)                         -49.3       -45.3
input noise (nV/rtHz)             8.65        11.9
power at 7/7 (mW)                 0.904       1.150
common-mode phase margin (deg)    88.4        103.2
G2 phase margin (deg)             70.2        73.9
start-up (us)                     1.74        3.91
================================  ==========  ==========

5. Model
========

The model bench (``bench/model.py``, bench ``model`` of ``signoff/bobpga.toml``)
characterises the extracted core and the bias at each corner in one ngspice run of
``bench/model_char.sp``. The amplifier is closed as bobpga closes it, with two series
sources in the G2 loop and a floating current source across the outputs, all zero
at DC, so each operating point is that of the closed amplifier. At each code pair
a/1 and 1/b it reads the differential output per unit input (G1), per unit G2-loop
source (G2) and per unit port current (the output admittance y) at 100 kHz and 1.1
MHz. From these, gm1 = h_in y, gm2 = h_fb y and the output conductance is the real
part of y less gm2. The part that both arrays share at 1/1 (the cmfb sense resistors
among it) is split equally between them. The capacitance comes from the imaginary
part of y at 1.1 MHz less half the 1 pF load, and it absorbs the excess phase of gm2,
so c2 falls with b and is negative above b = 5 at tt. The sum c1 + c2 + CLOAD/2 stays
positive, and the model's pole at 7/1 gives 27.5 MHz against the 27.7 MHz of the
bandwidth bench at tt.

The first run at tt (``signoff sim signoff/bobpga.toml model --corner tt``) gave a
unit gm of 131.5 uS at the differential port and a worst model error of -0.0001 dB.
The output conductance is negative at every code, -0.17 uS a unit, because the
cross-coupled pairs cancel slightly more than the loads' own conductance.

Two findings of that run changed the bench and the model.

- The project row on the output conductance first took the worst pair of all 49,
  and read 1.95 % against its 2 % bound at 7/7, where fourteen units add their
  conductance against a load of seven. That pair compares the conductance with the
  wrong load. The row now takes every G1 code with the code-1 G2 load, as the
  specification states it, and reads 1.10 % at tt.
- With b = 0 the idle arrays' output conductance is negative (-0.15 uS at 100 kHz
  at tt), so the first model, which gave NaN for a conductance that is not positive,
  gave NaN at b = 0. The model now integrates its equation for either sign. A
  negative conductance latches the outputs at the swing limits with the sign of the
  input, with a hysteresis of about g vod_limit / gm1, which is what the transistors
  do with G2 off. A case of the model's own bench covers it.

5.1 Planted circuit faults
--------------------------

Each fault was first run on a copy of the project at tt with ``signoff sim``:

- The shorted cascodes of the G1 unit of weight 1 raise that unit's gm by 8 % and put
  about 10 uS of output conductance on the outputs whenever a is odd. The gain row
  read 0.618 dB at 1/7 (missed), and the model parameters that the bench wrote give
  an output conductance of 7.6 % (missed) against 1.10 % without the fault.
- With the start-up device off refdrain, the supply ramp still started the bias (2.86
  us at 1/1). After pd was released the bias stayed at zero current, and the startup
  row read 1000 us.

``signoff run --release signoff/bobpga.toml`` then caught all three faults at the
three corners, as the following table shows. A fault is caught when its row misses
at one corner or more.

=========================  ==========================  ========  ========  ========
Fault                      Row                         tt        slow      fast
=========================  ==========================  ========  ========  ========
shorted cascodes           gain (dB)                   0.618     -0.369    0.821
shorted cascodes           output conductance (%)      7.61      5.39      9.67
start-up device off        startup (us)                1000      1000      2.35
=========================  ==========================  ========  ========  ========

On the unit of section 2.18, the clean-clone run of ``.ci/run`` read 0.511, -0.311
and 0.697 dB of gain, 7.17, 5.03 and 9.42 % of output conductance, and 1000, 1000 and
2.28 us of start-up under the same faults at tt, slow and fast, so each is still
caught. On the two-row core with the drawn bias, where both faults now patch what is
drawn (the cascodes of the upper row's code-1 G1 unit, and the start-up device in
netlist/bias.sp, which the bias's layout now draws), the clean-clone run read 0.511, -0.310 and 0.697 dB,
7.17, 5.02 and 9.42 %, and 1000, 1000 and 2.61 us. On the unit of section 2.20 ``signoff run
signoff/bobpga.toml`` in ``.ci/run`` reads 0.499, 0.293 and -0.742 dB, 7.39, 4.83 and
10.46 %, and 1000, 1000 and 2.43 us, so the gain row now catches the shorted cascodes at fast
alone, and the output conductance row at all three corners.

At slow the shorted cascodes lower the gain at odd a by less than the row allows,
because the slow pair's own output conductance is lower. At fast, 85 C, the bias
starts again after pd without its start-up device (2.35 us), so that corner alone
would not catch the open start-up device; at slow the supply ramp takes 6.5 us and
the release from pd never settles.

5.2 Fine sweep with the model
-----------------------------

``make model-params model-sweep`` takes the tt parameters from the model bench
(``signoff sim signoff/bobpga.toml model --corner tt``) and runs the model in Icarus
through a 100 us two-tone record (9 and 11 MHz, 50 mV a tone at the output) at each
of the 49 code pairs. The run took 1278 s on one core. Against 20log(a/b), the gain at
9 and 11 MHz lay between -0.40 and +0.02 dB and between -0.60 and +0.02 dB. The worst
pairs are those with b = 1, where the output pole sits near 27.5 MHz (-0.60 dB at 11
MHz for 1/1, -0.55 dB for 7/1), and from b = 3 on every pair is within 0.05 dB. The
products at 7 and 13 MHz were below -290 dBc, the floor of the arithmetic, because the
model is linear below its swing limits. Its IM3 therefore says nothing, and the
transistor figure (-42.5 dBc at tt) stands for the amplifier.


6. Drawn bias
=============

``layout/bias.py`` draws ``netlist/bias.sp`` into ``build/layout/bias.gds`` (top cell
``bias``) with the kit's PCells. It reads the devices, their nets and sizes from the
netlist's X lines, and holds only the drawing choices: the rows, the finger splits and
the order of the resistor segments. The block measures 156.26 by 85.68 um (13,388 um2)
with its lower left corner at the origin. ``signoff run signoff/bias.toml`` passes DRC,
LVS, extraction and the unit tail row at tt, slow and fast.

6.1 Floor plan and ports
------------------------

The decoupling caps take the bottom rows. XCP is drawn as five pieces of three
fingers and XCN as two, each piece between taps. The vbp column (XMTR, XMCR, XMPR)
shares the XCN row. The resistor array stands at the lower right edge, beside the two
XCP rows. It holds ten XRCTAT segments and four XRPTAT segments side by side at a
pitch of 1.6 um, then the two XRDS segments, with a poly dummy stripe at each end and
between the groups. Above the caps lies the reference pair, drawn as five pieces of
two fingers (XMPTAT, XMPTAT, ptap, XMREF, ptap, XMPTAT, XMPTAT) with a dummy finger at
each end, so that both devices share one centroid. The start-up sink XMSREF (80 um long) has a
row of its own. The top row holds the pgate mirrors with every finger 4u by 4u and
turned the same way, XMPD and XMPF in the middle, XMPN split in two halves on either
side, and XMPC and XMPS outside them.

Each row has a channel of Metal2 tracks above it, and Metal3 lanes join the channels.
The ports are placed as the following table gives, in um from the lower left corner.

======  =========================  ===============  ================
Port    Layer                      x                y
======  =========================  ===============  ================
vbn     Metal3 lane, 0.2 um wide   1.0              45.56 to 77.64
vbp     Metal3 lane, 0.2 um wide   1.6              17.68 to 79.14
vcas    Metal3 lane, 0.2 um wide   2.2              46.06 to 77.14
vocm    Metal3 lane, 0.2 um wide   2.8              48.06 to 61.42
pd      Metal3 lane, 0.2 um wide   3.4              62.70 to 80.64
vss     Metal4 rail, 4 um wide     0.00 to 156.26   0.00 to 4.00
vdd     Metal4 rail, 4 um wide     0.00 to 156.26   81.68 to 85.68
======  =========================  ===============  ================

The rails run the full width of the block and can be fed from either end.

6.2 Resistors as straight segments
----------------------------------

The kit's rppd model adds (2 w / kappa + ps) of length for each bend, while a
straight segment joined in metal adds two contact heads of about 70 ohm. In an
operating point of the resistors alone at 27 C, segments of the former lengths gave
184.2 kohm for XRCTAT (186.3 kohm bent) and 75.7 kohm for XRPTAT (76.4 kohm bent).
The netlist now lists each segment, and the segment lengths (36.4, 37.35 and 37.53 um
for XRCTAT, XRPTAT and XRDS) hold the bent forms' resistance within 0.05 % at the
typical, wcs and bcs resistor corners at 27, -40 and 85 C. The reference current and
its temperature slope therefore stay where they were. XMTR is 31.22 um wide, seven
fingers of 4.46 um that the PCell can draw, instead of 31.2 um.

The bias bench on the schematic (``signoff sim signoff/bobpga.toml bias --corner
CORNER --schematic``) gave the following figures before and after the change. The
tail probe of that bench is its own 8u by 1u device at 0.3 V.

==========================  =======  =======  =======  =======  =======  =======
Figure                      tt       tt       slow     slow     fast     fast
                            before   after    before   after    before   after
==========================  =======  =======  =======  =======  =======  =======
probe tail (uA)             13.476   13.476   14.070   14.074   13.627   13.621
vbn (V)                     0.3260   0.3260   0.4049   0.4049   0.2533   0.2532
vbp (V)                     0.6562   0.6561   0.4852   0.4851   0.8375   0.8375
vcas (V)                    0.7808   0.7808   0.7786   0.7787   0.7861   0.7860
supply current (uA)         68.88    68.92    65.14    65.19    73.36    73.37
settling after ramp (us)    1.479    1.478    1.497    1.496    1.549    1.549
settling after pd (us)      0.786    0.781    0.770    0.770    0.840    0.838
==========================  =======  =======  =======  =======  =======  =======

The start-up and function benches at slow and fast were not rerun for this change,
since no figure of the block moved by more than 0.05 %.

6.3 Unit tail row
-----------------

``bench/bias_tail.sp`` drives a unit tail (18u by 1u, four fingers) from the extracted
bias's vbn, under a unit's pair at vocm, its bleeder on vbp and its cascode on vcas,
so the tail runs at its own VDS. The row holds the current within 10 % of the 28.6 uA
design value at every corner, the tolerance of the plan's budget for the tail current.
``signoff run signoff/bias.toml`` gave 28.60 uA at tt, 27.23 uA at slow and 30.47 uA
at fast, with the tail's VDS at 0.170, 0.092 and 0.248 V.

6.4 Rail drop
-------------

The extraction holds no wire resistance, so the drop on vdd and vss was taken by hand
from the sheet and via resistances of the kit's Magic extraction deck (Metal1 110
mohm/sq, Metal2 to Metal4 88 mohm/sq, 9 ohm a via). Each channel has a vss and a vdd
track 0.8 um wide in Metal2. Three pairs of Metal3 straps, 2 um wide, join them to
the Metal4 rails at the left edge, in the middle and at the right edge. Every rail
stub has two via1 cuts, every strap meets a track with eight via2 cuts and its rail
with 28 via3 cuts. The worst devices are XMTR on vss (50 uA in four source strips) and
XMLOAD on vdd (44 uA in ten source strips). The following table gives the drop from
the rail's left end to the farthest source strip of each. It takes the whole device
current and that of the rows it passes through the middle strap, and the whole block
current (73 uA at fast) along the Metal4 rail from the left end, so both sums are
upper bounds.

=========================================  ===========  ============
Piece                                      vss, XMTR    vdd, XMLOAD
=========================================  ===========  ============
Metal1 stub, 0.16 um wide                  11 uV        7 uV
two via1 cuts                              57 uV        20 uV
Metal2 track to the middle strap           59 uV        72 uV
eight via2 cuts                            57 uV        50 uV
Metal3 strap to the rail                   129 uV       112 uV
28 via3 cuts                               23 uV        23 uV
Metal4 rail from the left end              123 uV       127 uV
sum                                        0.46 mV      0.41 mV
=========================================  ===========  ============

Fed from both ends, the Metal4 term falls to about a quarter.

6.5 Latch-up spacing
--------------------

No part of a P+ active may lie more than 20 um from an ntap (LU.a), nor any part of
an N+ active more than 20 um from a ptap (LU.b). Taps at the ends of each row alone
leave the middle of the XCP and XMLOAD pieces, of the mirror row and of the 80 um
XMSREF too far away, and so does one ptap for an XCN piece and XCC side by side (part
of the 31 um XCN piece then lies 20.6 um from the nearest ptap). The taps are
therefore as tall as their row and stand between every cap piece, XCC included;
XMLOAD is drawn as two pieces with a tap between them; the mirror row has ntaps
between its device groups; and the reference pair's row has a ptap on each side of
XMREF, 9 um below the middle of XMSREF. These two ptaps keep the pair symmetric about
its centroid, and every piece of the pair still has active 1 um away on both sides.

The kit's deck tests LU.b on whole shapes: an N+ active passes when any part of it
lies within 20 um of a tie. Each part was therefore measured apart, with KLayout
region operations on ``build/layout/bias.gds`` (N+ active less the ties grown by a
circle of 128 sides); the script was a one-off and is not kept. No part lies more
than 17 um from a ptap; the farthest are the middles of the two XCN pieces and of
XMSREF. By the same measure no part of a P+ active lies more than 20 um from an
ntap, in the bias, the core or the two side by side (``build/layout/floorplan.gds``).

The taps move the extracted capacitance of the bias's nodes by at most 1.2 fF, yet
the start-up after the supply ramp at slow, worst of 1/1, 7/1 and 7/7, reads 2.28 us
with them and 2.81 us without them, each code about 0.5 us sooner (``signoff sim
signoff/bobpga.toml startup --corner slow`` on both drawings); the settling after pd
release stays at 1.45 to 1.78 us. The supply-ramp start-up at slow is therefore
sensitive to small changes of the bias's wiring, within the 5 us row; the cause was
not looked into.

6.6 Extracted bias in the amplifier
-----------------------------------

``signoff/bobpga.toml`` and both crossing configurations now simulate the extracted
bias as well as the extracted core. Four benches were run with it (``signoff sim
signoff/bobpga.toml BENCH --corner CORNER``) and with a copy of that configuration
without the bias's layout, so that the bias stays a schematic, both on the one-row
core of section 2.19 and with 30 fF of estimated wiring on each bias line. The
following table compares them.

=====================================  ======  =========  ==========
Figure                                 Corner  Extracted  Schematic
                                               bias       bias
=====================================  ======  =========  ==========
start-up (us)                          tt      2.291      2.262
supply current at 7/7 (uA)             tt      892.76     892.75
function gain error (dB)               tt      0.1896     0.1896
common-mode step settling (us)         tt      0.542      0.542
common-mode error (mV)                 tt      -2.69      -2.63
gain error (dB)                        slow    0.0977     0.0977
largest gain spread, 30 samples (dB)   slow    0.0804     0.0794
bandwidth at 7/1 (MHz)                 fast    24.05      24.05
=====================================  ======  =========  ==========

The extracted bias starts 29 ns later. Its wiring adds 112 fF on pgate and 72 fF on
refgate to the reference, and 297 fF, 158 fF and 82 fF to vbp, vbn and vcas, all small
against the decoupling. The spread differs because the extracted bias's devices draw
other mismatch samples. The bias bench on the extracted bias at tt gave the same
levels as the schematic of section 6.2 within 0.1 mV, and settled 1.534 us after the
ramp and 0.856 us after pd (1.478 and 0.781 us on the schematic).

The start-up fault of section 5.1 now needs ``make layout``, so that the patched
netlist is drawn and extracted. On a patched copy the startup row read 1000 us at tt
on the extracted bias (``signoff sim signoff/bobpga.toml startup --corner tt``).

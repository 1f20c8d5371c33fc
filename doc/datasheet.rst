.. ------------------------------------------------------------------------------
.. datasheet.rst -- bobpga programmable-gain amplifier
.. ------------------------------------------------------------------------------

======================================================
bobpga, fully differential programmable-gain amplifier
======================================================

1. Description
==============

bobpga is a fully differential programmable-gain amplifier for the ADC input of a
microcontroller in IHP SG13G2. Its gain is 20log(a/b), set by two 3-bit codes a and
b from 1 to 7, so it spans -16.9 to +16.9 dB. It runs from a single 1.08 to 1.32 V
supply on sg13_lv devices and drives the ADC's 1 pF per side directly, with at least
20 MHz of bandwidth at the highest gain.

The gain is the ratio of two transconductors built from one unit cell. G1 takes the
input, and G2, whose input is joined to the output, forms the load. Each is an array
of 1, 2 and 4 units whose tail currents are switched by its code, so the current
density and the gm of a unit do not change with the code. A continuous-time
common-mode loop holds the output common mode at the vocm pin, and a bias block with a
start-up circuit sets the unit tail current near 28.6 uA over temperature. The code
and shutdown bits are pins, and there is no control logic.

The block diagram follows.

.. code-block:: text

                 vocm                        a2..a0        b2..b0     pd
                  |                            |             |        |
      inp ---+----|----------------------------+             |        |
      inn ---|-+  |     +----------------+                   |        |
             | |  |     |  G1: gm_array  |----+--------------|--------|------ outp
             | +--|---->|  1 + 2 + 4     |----|--+-----------|--------|------ outn
             +----|---->|  gm_unit       |    |  |           |        |
                  |     +----------------+    |  |  +----------------+ |
                  |                           +--|->|  G2: gm_array  | |
                  |                           |  +->|  input from    | |
                  |                           |  |  |  the output    | |
                  |                           +--|--|                | |
                  |                           |  +--|                | |
                  |     +----------------+    |  |  +----------------+ |
                  +---->|  cmfb          |<---+--+          ^ vcp      |
                  |     |                |------------------+          |
                  |     +----------------+                             |
                  |     +----------------+   vbn, vbp, vcas            |
                  +---->|  bias          |---------------------> units |
                        |  pd            |<----------------------------+
                        +----------------+

2. Pins
=======

The pins are listed in the following table.

==========  =========  ==========================================================
Pin         Direction  Function
==========  =========  ==========================================================
inp, inn    input      differential input, common mode at vocm
outp, outn  output     differential output to the ADC
vocm        input      output common-mode reference
a2..a0      input      G1 code, a2 the most significant bit; 0 turns G1 off
b2..b0      input      G2 code, b2 the most significant bit; 0 turns G2 off
pd          input      shutdown, active high
vdd, vss    supply     supply and ground
==========  =========  ==========================================================

3. Operating conditions
=======================

The amplifier is specified under the conditions of the following table, and each
figure names the corners at which it was run.

===========================  ================================================
Condition                    Value
===========================  ================================================
supply vdd                   1.08 to 1.32 V
temperature                  -40 to 85 C
vocm                         0.69 V, 0.67 to 0.71 V
input common mode            within 35 mV of vocm, and not below 0.655 V
differential output          full scale at each code, table of section 4.3
signal source                200 ohm per side
load                         1 pF per side (ADC input)
code and pd drive            CMOS levels through 1 kohm
===========================  ================================================

The vocm window and the input common-mode range are those where the gain at 7/1
stays within 0.5 dB of 20log(7) with vocm and the input common mode at their edges
together, at tt, slow, fast and the nine crossings of section 4.1. The window row of
the sign-off (``bench/window.sp``) moves one edge at a time, vocm to 0.67 and 0.71 V
with the input at vocm and the input 35 mV either side of vocm at 0.69 V, and reads
-0.400 to +0.393 dB at those twelve corners. The same bench with both edges moved at
once (``signoff sim`` of the window bench at the twelve corners, on copies of the
project whose window deck keeps the input offset while it moves vocm, on the extracted
core and bias of this revision) reads -0.470 to +0.426 dB with vocm at 0.71 V and the input 35 mV either side of it,
or with vocm at 0.67 V and the input 35 mV above it, and -0.271 to +0.339 dB with vocm
at 0.67 V and the input at 0.655 V. With vocm at 0.67 V and the input 35 mV below it,
at 0.635 V, the gain reads -0.584 dB at ss, -40 C, 1.08 V with bcs passives, where the
tails leave saturation, so the input common mode must not fall below 0.655 V. At 85 C
and 1.08 V the gain falls as vocm or the input common mode rises (Design notes,
section 2.16).

4. Electrical characteristics
=============================

4.1 Normal operation
--------------------

The following table gives each row of the specification at the three sign-off
corners: tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, wcs passives) and fast (ff,
1.32 V, 85 C, bcs passives). Each corner gives the worst figure of its bench (the
worst code pair, for instance); min and max are the least and greatest of these over
the three corners, and typ is tt.
Every figure is from ``signoff run signoff/bobpga.toml`` in ``.ci/run`` on the drawn and
extracted core and bias (capacitance extraction), with the wiring between the two
blocks estimated from their floor plan (section 6).

===========================================  ======  =======  =======  =======  =======
Parameter                                    Limit   Min      Typ      Max      Unit
===========================================  ======  =======  =======  =======  =======
gain error at 49 code pairs, DC              +-0.5   -0.083   0.068    0.142    dB
gain error through power-up and code         +-0.5   -0.053   0.107    0.202    dB
changes, 1 MHz (function bench)
-3 dB bandwidth at 7/1                       >= 20   24.2     27.5     29.3     MHz
IM3 at 7/1, 9 and 11 MHz, 200 mVpp out       <= -40  -47.9    -47.9    -46.8    dBc
input noise at 1 MHz, 7/1                    <= 30   9.8      10.4     10.7     nV/rtHz
offset sigma at 7/1, 30 samples              <= 4    2.59     2.61     2.62     mV
power at 7/7, tt only                        <= 1.1           1.072             mW
common-mode loop phase margin                >= 45   84.0     100.0    111.5    deg
G2 loop phase margin                         >= 45   71.9     72.4     73.0     deg
start-up after supply ramp and pd release    <= 5    1.72     1.72     2.28     us
common-mode settling to within 15 mV of      <= 1    0.45     0.51     0.61     us
vocm after a code step
model against transistors, 49 pairs          +-0.2   -0.0017  -0.0017  0.0002   dB
output conductance, code-1 G2 load; met at   <= 2    0.74     0.74     1.66     % of gm
tt, slow and fast, fails at 85 C and 1.08 V
and at -40 C and 1.32 V
IM3 at 7/1 over 30 mismatch samples, slow    <= -40  -47.7             -43.4    dBc
===========================================  ======  =======  =======  =======  =======

The gain is the slope of the differential output between two operating points, the
input 0.25 mV times b / a either side of vocm at the output. It is the DC gain, and
within 0.0002 dB of the gain at 100 kHz at every code pair (design notes, section
2.18). The gain spread under mismatch is held at slow, as the specification sets it, over 30
samples at each of the 49 code pairs. The worst sigma is 0.073 dB, against 0.133 dB
(a 3-sigma spread of 0.4 dB). The stretch row of IM3, -46 dBc, is met at the three
corners. The common-mode settling and
the output conductance are rows of the project: the ADC samples within 1 us of a gain
change, and an output conductance of 2 % of the load's gm moves the gain by 0.17 dB.
The output conductance row is held at tt, slow and fast. The model bench at the nine
crossings (``signoff sim`` on a copy of ``crossings/bobpga.toml`` with the model bench
added) reads 0.75 to 1.09 % at ff, -40 C, 1.08 V, at ss, -40 C, 1.08 V with bcs
passives and at ff, 85 C, 1.32 V with wcs passives, 2.57 to 3.87 % at 85 C and 1.08
V, and 3.57 to 4.25 % at -40 C and 1.32 V. The gain row, which holds at every corner,
includes this conductance.

The next table gives the same rows at the nine corners where supply, temperature and
process cross: ss and ff at 85 C and 1.08 V, ff at -40 C and 1.08 V, ss at -40 C and
1.32 V, and five corners with the passives opposite to the transistors (ss with bcs
passives at -40 C and at 85 C on 1.08 V, ff with wcs passives at 85 C and at -40 C on
1.32 V, and ff with bcs passives at -40 C on 1.32 V). They are from ``signoff run
signoff/crossings.toml`` in ``.ci/run``, on the same extracted core and bias.

=======================================  ======  =======  =======  ====
Parameter                                Limit   Min      Max      Unit
=======================================  ======  =======  =======  ====
gain error at 49 code pairs, DC          +-0.5   -0.329   0.375    dB
gain error through the function bench    +-0.5   -0.289   0.440    dB
-3 dB bandwidth at 7/1                   >= 20   20.6     35.9     MHz
IM3 at 7/1 (stretch -46)                 <= -40  -49.4    -45.3    dBc
common-mode settling after a code step   <= 1    0.29     0.64     us
=======================================  ======  =======  =======  ====

4.2 Figures for integration
---------------------------

The following figures are beyond the rows of the specification. All are at tt on the
extracted core and bias, from ``make datasheet`` (``signoff sim doc/datasheet.toml BENCH
--corner tt``), nominal unless the table says mismatch.

=============================================  ========================  =========
Parameter                                      Value                     Unit
=============================================  ========================  =========
supply current in shutdown (pd = 1, 7/7)       28.1 (27.7 to 28.7 over    nA
                                               30 mismatch samples)
outputs in shutdown                            3.3, both pulled to vss   mV
PSRR at 1 MHz, 7/1, 30 mismatch samples        73.5 median, 64.3 worst   dB
CMRR at 1 MHz, 7/1, 30 mismatch samples        65.6 median, 53.3 worst   dB
THD at 1 MHz, 200 mVpp out, 7/1                -45.1 nominal; -43.0      dB
                                               median, -35.9 worst over
                                               30 mismatch samples
input noise density at 1 MHz, 7/1              10.4                      nV/rtHz
=============================================  ========================  =========

PSRR and CMRR are the differential gain over the gain from the supply, or from the
input common mode, to the differential output. The nominal netlist is nearly
symmetric, so they are given under mismatch (89.4 dB and 97.7 dB nominal). THD is
almost all third harmonic in the nominal run, in line with IM3. Under mismatch the
second harmonic of the unbalanced pairs adds to it.

4.3 Full scale and overload
---------------------------

Full scale is the differential output amplitude at which THD at 1 MHz reaches -40 dB,
from ``bench/fullscale.sp``, which raises a 1 MHz sine in 1 dB steps at each code and
interpolates the crossing. The following table gives it at the codes where G2 (7/1),
both arrays (1/1) and G1 (1/7) set it, with the input amplitude there. The three
sign-off corners are from ``signoff run signoff/bobpga.toml`` and the range over the
nine crossings from ``signoff run signoff/crossings.toml``, on the extracted core and
bias.

==========================  =======  =======  =======  ===============  =====
Figure                      tt       slow     fast     crossings        Unit
==========================  =======  =======  =======  ===============  =====
full scale at 7/1           252      242      285      236 to 279       mVpp
input at full scale, 7/1    34.8     33.2     39.9     31.5 to 40.3     mVpp
full scale at 1/1           374      359      335      325 to 440       mVpp
input at full scale, 1/1    377      356      344      334 to 449       mVpp
full scale at 1/7           29.2     26.6     30.1     26.0 to 32.0     mVpp
input at full scale, 1/7    210      191      217      186 to 232       mVpp
==========================  =======  =======  =======  ===============  =====

Full scale misses the project's 280 mVpp row at 7/1 (Design notes, section 2.15),
and the row stands in signoff/pending. At a < b the output is limited by G1, whose
unit takes about 186 to 232 mVpp of input before its THD reaches -40 dB, so at 1/7 no
input gives more than about 26 to 32 mVpp out at -40 dB THD.

Past full scale at a > b, G1 can deliver a times the current that G2 can take, so the
outputs leave the linear range and move toward the swing limits. They latch in no
state. ``bench/overload.sp`` applies a 1 MHz burst of three times the full-scale input
at 7/1 (108 mVpp) for 3 us between two small-signal windows. The following table gives
the output swing during the burst and the gain 1 us after it, against the gain
before it.

==================================  =======  =======  =======  ===============  ====
Figure                              tt       slow     fast     crossings        Unit
==================================  =======  =======  =======  ===============  ====
lowest output (at least 0.15)       0.403    0.273    0.481    0.259 to 0.480   V
vdd less highest output (at least   0.177    0.133    0.261    0.134 to 0.222   V
0.1)
gain error 1 us after the burst     -0.0003  -0.0007  0.0000   -0.0007 to       dB
(within 0.1)                                                   0.0000
==================================  =======  =======  =======  ===============  ====

Under overload each output therefore stays between 0.15 V and vdd - 0.1 V.

4.4 Curves
----------

The plots below are made by ``doc/plots.py`` (``make datasheet``) at tt on the
extracted core and bias. Each names its run in its footer.

.. image:: gain_vs_frequency.png

Gain against frequency, at every b for a = 7 and at every a for b = 1.

.. image:: gain_error.png

Gain error against 20log(a/b) over the 49 code pairs at tt, slow and fast, from the
gain bench of ``signoff run signoff/bobpga.toml`` in ``.ci/run``.

.. image:: two_tone.png

Output spectrum at 7/1 with two tones at 9 and 11 MHz and 200 mVpp in total.

.. image:: noise.png

Input-referred noise density at 7/1, source resistors noiseless.

.. image:: startup.png

Supply current and output common-mode error after a 1 us supply ramp at 7/1.

5. Special states
=================

A code of 0 or shutdown leaves the amplifier in one of the states of the following
table. The transistor column is from the function bench and from ``make datasheet``
at tt; the model column is what model/bobpga.sv does.

=========  ==============================================  ============================================
State      Transistors                                     Model
=========  ==============================================  ============================================
a = 0      G1 off; outputs held at vocm by G2 and the      outputs at vocm
           common-mode loop
b = 0      G2 off, so the output has no load. The idle     open loop, gm1/(gm2 + go1 + go2) at b = 0;
           arrays' output conductance is near zero or      with a negative conductance the outputs
           negative, and the outputs run to the swing      run to the swing limits with the sign of
           limits and latch                                the input and latch
pd = 1     bias and every unit off; supply current 28 nA,  both outputs at vout_pd (the characterised
           outputs about 3 mV                              shutdown level)
=========  ==============================================  ============================================

After pd is released the amplifier settles within the start-up time of section 4.1.
After a = 0 or b = 0 the function bench measures the gain 1 us after the next code
step at every corner.

6. Layout
=========

The core (both arrays and the common-mode loop) is drawn by ``layout/core.py`` and
measures 421.3 um by 215.9 um, 90942 um2. The bias is drawn by ``layout/bias.py`` and
measures 156.3 um by 85.7 um, 13388 um2. Each has no DRC error and matches its
schematic in LVS (``signoff run signoff/core.toml`` and ``signoff run
signoff/bias.toml``). The kit's KLayout deck run on each with every table but
density, its recommended and extra rules included (``run_drc.py --no_density``),
finds no error either; the density rules are left to the chip's fill. Two rules
also hold as their text reads, part by part, beyond what the deck reports: the vdd
and vss spines of the core stand 5 um apart (TM2.bR), and no part of an NMOS in the
bias lies more than 17 um from a ptap (LU.b), measured once with KLayout region
operations on each part of N+ active (Design notes, section 6.5); no check in CI
repeats either. Both scripts read the devices
and their sizes from the block netlists.

.. image:: layout.png

The picture shows the bias (left) mirrored so that its line pins face the core, 5 um
from the core's left edge, as ``layout/floorplan.py`` places it. vbn, vcas and vbp
then run straight in Metal4 for 63 to 64 um from pin to pin, and ``netlist/bobpga.sp``
carries their capacitance (4 to 7 fF).

The units stand in two rows of nine slots with a bus channel between them. The
upper row is drawn mirrored, so both rows turn their loads and outputs to the
channel. The following pattern gives the slots, the upper row first, with D a dummy,
A a G1 unit and B a G2 unit, and the digit the code bit weight. Every G1 group shares
its centroid with the G2 group of the same weight in both directions, except the
code-1 units, which share the centre column.

.. code-block:: text

   D A4 B4 A2 A1 B2 B4 A4 D
   D B4 A4 B2 B1 A2 A4 B4 D

vdd and vss are TopMetal1 straps, 4 um wide, over the tails and over the loads of
each row, joined by TopMetal2 spines 6 um wide at both ends of the array. Each spine
carries a pin, and the supply should be brought to both ends. By hand the worst drop
from a pin to a unit's tail or load is 0.66 mV with both ends fed and 0.9 mV with one
(Design notes, section 2.19). The other pins are Metal4 buses in the channel, each
with its pin at the left end of the bus: vbn, vcas, vbp, a0 to a2, b0 to b2, outp,
outn, fbp, fbn, cmo, vocm and pd. The G1 inputs inp and inn run across each row and
are joined left of the array, where their pins are. The common-mode loop stands to
the right of the array with its lag capacitor above it, and takes its supply from the
right-hand spines.

The bias's pins are Metal3 lanes on its left edge (vbn, vbp, vcas, vocm, pd) and
Metal4 rails 4 um wide along its lower (vss) and upper (vdd) edges (Design notes,
section 6).

7. Model
========

model/bobpga.sv is a behavioural model with real values for chip simulations in
Icarus Verilog 13. It is not for synthesis. Its pins are those of the transistor
netlist without the supplies: inp, inn, vocm, outp and outn are real, and a2..a0,
b2..b0 and pd are logic.

The model solves c dvod/dt = gm1(a) (inp - inn) - g vod with g = gm2(b) + go1(a) +
go2(b) and c = c1(a) + c2(b) + CLOAD/2, exactly for each time step (STEP, 0.25 ns by
default). The outputs are vocm +- vod/2, each held within the swing limits, and the
state is clamped so that it does not wind up. An X or Z on any code or pd pin, a
missing or incomplete parameter file, or a non-positive capacitance drive both
outputs to NaN, the unknown of a real value.

The following table lists its parameters. The module parameters are CLOAD (load per
side, 1 pF by default), STEP and PARAMS (the parameter file, or +bobpga_params=FILE).

=============  =====  ===========================================================
Parameter      Unit   Meaning
=============  =====  ===========================================================
gm1 a, gm2 b   S      transconductance of G1 at code a and of G2 at code b
go1 a, go2 b   S      output conductance of each array at its code
c1 a, c2 b     F      output capacitance of each array at its code
vout_high      V      upper swing limit of an output
vout_low       V      lower swing limit of an output
vout_pd        V      both outputs in shutdown
=============  =====  ===========================================================

All conductances and capacitances are those of the differential output port. The
model bench (``bench/model.py``) writes the file at each corner from the extracted core
and bias. It drives the input, the G2 loop and the output port of the closed
amplifier in turn at the codes a/1 and 1/b, reads the swing limits from a hard-driven
run at 7/1 and the shutdown level from a run with pd high, and splits the part of the
output admittance that both arrays share equally between them at 1/1. It then runs
the model in Icarus at the 49 code pairs against bench/gain.sp on the transistors.
The following table gives the agreement and the main parameters from ``signoff run
signoff/bobpga.toml`` in ``.ci/run``.

=====================================  =======  =======  =======  ====
Figure                                 tt       slow     fast     Unit
=====================================  =======  =======  =======  ====
model minus transistor gain, worst     -0.0017  0.0002   -0.0012  dB
gm of a unit (gm2 at b = 1)            137.5    147.7    134.3    uS
upper swing limit                      1.126    1.045    1.227    V
lower swing limit                      0.155    0.094    0.244    V
=====================================  =======  =======  =======  ====

``make model-sweep`` runs the model with the tt parameters through a two-tone record
at every code pair, which is too long for CI (Design notes, section 5).

8. Verification summary
=======================

CI (``.ci/run``) builds the core from its script and runs ``signoff run`` on the three
configurations of signoff/. The following table gives what each judges.

======================  =====================================================
Configuration           What it judges
======================  =====================================================
signoff/bobpga.toml     every row of the specification and the project's rows
                        at tt, slow and fast; offset over 30 mismatch samples at
                        each corner, gain spread and IM3 over 30 samples at slow;
                        the model row; the planted circuit faults
signoff/core.toml       DRC, LVS and the 7/1 bandwidth of the drawn core; the
                        planted layout fault
signoff/crossings.toml  function, gain, bandwidth, IM3, common-mode settling, full
                        scale, overload and the common-mode window at the nine
                        crossing corners
======================  =====================================================

The planted faults are patches that a copy of the project gets, each with a first line
saying that it is a deliberate test bug. Each must turn a passing row into a failing
one, and the following table lists them. The amplifier has no logic, so it has no
logic fault.

===============================  ==========================  ==========================
Fault                            Patch                       Must fail
===============================  ==========================  ==========================
a G1 unit with both cascodes     shorted_cascode.patch       gain row; the model
shorted (drain joined to                                     bench's output
source)                                                      conductance row
bias start-up device left off    open_startup.patch          startup row
refdrain
an open output connection of     open_unit_connection.patch  LVS of the core
one G1 unit
===============================  ==========================  ==========================

In ``signoff run signoff/bobpga.toml`` in ``.ci/run`` the shorted cascodes read -0.742
dB of gain error and 10.46 % of output conductance at fast, and the open start-up
device 1000 us of start-up at tt, so each fault was caught. The layout fault failed LVS in
``signoff run signoff/core.toml``.

The project's own tests (``make tests``) run the benches' measurements against
stand-ins with known answers, the model's self-checking Icarus bench and the model
bench's arithmetic and decks against a linear stand-in. ``make crossings`` runs every
bench at the crossing corners outside CI (Design notes, section 4).

signoff/pending lists what is open. The full-scale row (at least 280 mVpp at 7/1
and 1/1) is missed at most corners, with its best figures there, and review cases 19
(the model's part), 21, 22 and 25 to 28 are not built yet. With the core and the bias
extracted with wire resistance (``make rc``, outside CI) every row of the gain,
bandwidth and function benches holds at tt, fast and ff with wcs resistors, and that
record ends PASS (Design notes, section 2.19). Every row of the specification is met at every corner
that it names. The stretch row of IM3 (-46 dBc) is met at tt, slow and fast and missed
at ff with wcs resistors, and gates nothing.

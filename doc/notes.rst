=====================
Aalspur design notes
=====================

Each design failure met while building the lane is kept here with its cause and fix,
block by block. A section that ends with *not fixed* is still open and is listed in
``signoff/pending`` where it moves a row.
Every figure in these notes comes from a schematic ngspice run (no extraction) of the block
bench named beside it, or of the ``txdc`` and ``lane`` benches, at the corner given.

1. Channel generator
====================

Transient cost of the first ladder
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first 24-inch ladder used four skin cells and four Debye branches per line
and segment (11352 elements). A 15 ns pulse transient at a 1 ps step took 94 s
of CPU and 1 GB of memory, because ngspice kept every node vector and matrix
load dominated. Both fits were cut to three poles placed over 50 MHz to 6 GHz
(9048 elements, fit error 8 % on the skin impedance and 5 % on the dielectric
loss), and the measurement decks save only the far-end nodes.

Pulse deck result check
~~~~~~~~~~~~~~~~~~~~~~~

The pulse deck echoed ``$&length(time)``, which ngspice rejects, and the run
was flagged as failed by the log check rather than passing silently. The point
count is now put in a vector with ``let`` before it is echoed and parsed.

2. Serialiser
=============

Divider clock-to-output too slow for the 2:1 stage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first div2 took q from the slave through three inverters, so ck to ck2 was
250 to 300 ps at typical and the data reached the 2:1 cell only 371 ps before its
latch closed, which would have left too little at the slow corner. The q driver
now sits directly on the slave node and qb on the slave inverter, and the slave
tristate was doubled. Setup at the 2:1 stage is now 300 ps at the slow corner.

Bench hold window shorter than the data period
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first bench looked for the next data change only half a clock period after
the closing edge, which at the 16:8 stage is before the flops launch again, so
the hold figure came out as an unset sentinel of one second. The window now runs
to one period less 20 ps and a window with no change is skipped.

3. Clock path
=============

Resistor legs in the corrector
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first fine stage weighted its legs with rppd resistors of 4 to 70 kOhm in
series with the code switches. The long resistors carry about 12 fF each of
distributed capacitance, which coupled the clock edge into the ramp node, so
the weakest legs moved the high time by about 30 ps and the code was not
monotonic. The legs were replaced by binary multiples of one current-source
transistor, biased from a single always-on rppd reference.

Population count in the end stage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The end-code stage first used one equal switch per code bit beside a weak rppd
leg, so its delay followed the number of ones in the code and stepped by up to
60 ps between neighbouring codes. The stage now has one strong leg per side,
decoded from the code (any bit set, every bit set), so it acts only at codes 0
and 31.

Ramp too slow for the current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With a 3 uA unit current and no added capacitance, switch charge sharing was
comparable with the leg charge and the two edges had steps of 4.5 and 0.7 ps.
Gate capacitance was added on the ramp node and the pull-down units widened to
balance the edges, which made the steps nearly equal.

Fine band too narrow at the fast corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With 1.6 um gate capacitors on the ramp node the fine steps ran from 1.7 to
2.7 ps at the fast corner but covered only -34 to +23 ps, so the 46 % input
(+32 ps) would have needed the end code. The ramp capacitance was raised by
about a third and the pull-down units widened to balance the edges, and an end
resistor 18 % longer keeps the reach beyond 80 ps at the fast corner.

Steps above 3 ps at the ends of the fine band
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The leg currents add to a base of 48 units, so each step goes as the inverse
square of the total and the steps near codes 1 and 30 are about 1.6 times
those in the middle. With the supply and temperature spread the slow corner
reaches about 4 ps near the ends. This is not fixed in the first cut; a larger
base (slower ramp) or a segmented decode would flatten the steps.

Comparator memory from the output latch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first StrongARM fed outn and outp straight into a NAND set-reset latch.
The NAND input capacitance depends on the held state, so the two output nodes
were loaded unequally and the comparator repeated its previous decision for
inputs up to at least 3 mV. Equal inverters now buffer outn and outp into a
NOR latch, and the ramp run shows a systematic offset below 1 uV.

Zero-skew code moves with the corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Skewing the inverter after the fine stage moved the zero-skew code by a
different amount at each corner (typical 14 to 9, fast 18 to 13.5 for the
same change), because the ramp slope it acts on differs. The zero-skew code is
now 9 at typical and 8 to 14 over the corners, so the fine band is lopsided
(about -26 to +56 ps at typical). Centring it needs the offset set inside the
current-ratio design, not by an inverter threshold.

4. Bias block
=============

Amplifier tail latched the core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The error amplifier's NMOS tail was first mirrored from vbn, the core's own
NMOS reference. The loop then settled in a second state with vbp near 0.2 V,
both input devices in triode and the outputs at 1 to 3 mA at every corner. The
tail now runs from its own small bias (a long PMOS into an NMOS diode), so its
current is bounded and only the zero-current state is left for the start-up
circuit.

NMOS mirror for ibp_tx off by up to 9.5 %
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A plain W=2u L=2u NMOS mirror, running in weak inversion, gave ibp_tx 0.2 % to
9.5 % above its ratio because its diode sat at 0.3 to 0.4 V while the port sat
at 0.4 to 0.6 V. Longer L alone still left -1 % to +2.8 %. A cascode on both
the diode and the output, with the diode gate taken from the cascode drain and
vcn from a weak NMOS diode, brought it to -0.3 % to +1.9 %.

Reference branch drain too high
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With R3 chosen for 0.66 V on vref_core, every ibn output read 1.1 % to 2.0 %
above the reference branch, because the output drains sit at one NMOS Vgs
(0.36 to 0.48 V). R3 was lowered so that vref_core is 0.45 V, close to the port
voltages, and R1 and R2 scaled for 100 uA at typical; the offset fell to
-0.3 % to +0.4 %.

5. Output stage
===============

Main P switch short of drive
~~~~~~~~~~~~~~~~~~~~~~~~~~~~
At W = 60u the main P switch dropped 0.39 V at ss, 125 C and passed only
1.6 mA in 0.27 V at ss, -40 C, so the P tail fell to 0.11 V of Vsd and the
swing lost 10 %. The switch was widened to 120u (3.2 mA in 0.27 V at ss,
-40 C) and the N switch to 28u, which raises the gate load per side from the
150 fF aim to about 157 fF.

Tail mirrors at L = 0.5u
~~~~~~~~~~~~~~~~~~~~~~~~
A tail unit at L = 0.5u gave 83 % of its diode current at 0.15 V of Vds and
91 % at 0.3 V, so the swing followed the pad level. The units were moved to
L = 1u (N 24u, P 32u per 50 uA) and every tail carries 5 % more units for the
lower Vds than the diode's. The drain sensitivity is still about 4 % per
100 mV near 0.2 V.

CMFB output range over corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With a narrow trim device the amplifier output needed 1.08 V at ss, 125 C and
saturated, leaving the common mode 76 mV high. With a wide trim device and a
small fixed part the output needed 0.42 V at ff, where the reference-side input
device left saturation and the loop error reached 32 mV. The first cut uses
50 fixed units and one 24u trim unit (vcmfb 0.5 to 0.8 V over corners); the
loop error is still up to 20 mV at ff, 125 C, above the 5 mV loop budget of the
architecture.

Emphasis tail gate kick
~~~~~~~~~~~~~~~~~~~~~~~
In transient the emphasis tails gave 1.7 times their DC current (3.5 mA from
the 2 mA unit). Outside the window the tail sits in deep triode, and when its
drain moves 0.2 V at window opening the triode gate-drain capacitance (half of
the 15 pF gate of an L = 1u tail) kicks its own gate net, which the enable
transmission gate reconnects to the mirror only with a time constant of tens of
ns. Short-L emphasis tails were tried on paper and rejected because an N unit
at L = 0.25u to 0.35u varies by four times over corners against the L = 1u
diode. Not yet fixed.

Emphasis bridges sharing one tail node
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the 1 mA and 2 mA units on one tail node, the node capacitance of all
60 units was released at 1 mA, about 33 % of the window's charge. The units
were split into two bridges with their own switches sized by current, so the
released charge scales with the setting in use.

CMFB start-up ringing
~~~~~~~~~~~~~~~~~~~~~
From pads held at 0 V with the tails on, the common mode overshoots to
0.77 V (typical) and 0.85 V (ss, -40 C) while the amplifier output slews, then
rings with a period of about 25 ns, each half cycle about half the last. That
points to a phase margin near 30 degrees. Doubling the compensation capacitor
only lengthened the slewing and the settling (1 mV in 115 ns against 80 ns), so
it was reverted. A loop-gain run and a zero in the compensation are still to
be done.

Emphasis tails steered instead of stopped
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The tail gate kick above was removed at its cause. Outside the window each
emphasis tail pair now runs through a dummy P and N switch pair, of the same
widths as the bridge switches, into a resistor replica of the pad levels
(50 ohm each side of a tap held at VDD/2 by an rppd divider of about 300 ohm).
The dummy gates come from a NAND of g_pp and g_pn and a NOR of g_np and g_nn
inside txdrv, so no DC path touches the pads. The enable pass gates were
widened to 4u/8u and each tail gate net got 20u x 20u of cap_cmim. With
pe_cur 3 the tails sit at 0.21 V or more of Vds while the window is closed
(slow, 125 C), the boost is 2.5, 4.5 and 6.0 dB at pe_cur 1 to 3 at typical,
close to the two-tap values, and the supply current at pe_cur 3 rises from
4.2 mA to 7.3 mA at typical because the emphasis current now flows all the
time. Shorter tail lengths were not tried.

Window-close feedthrough at pe_cur 0
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the tails steered, boost0 was still 1.45 dB at typical, and the peak sat
exactly at the window close. Each emphasis switch pushes its channel and
overlap charge into its own pad as its gate returns, and both the P and N
switch push the difference the same way. A cap_cmim from each window gate to
the opposite pad (5.77u square for the P gates, 3.27u for the N gates) turns
the kick into common mode. Half-width MOS capacitors on the opposite pad
cancelled it as well, but were dropped because their capacitance follows the
pad level. The window gate loads rose from 129 fF to 182 to 189 fF (g_pp,
g_pn) and from 36 fF to 61 to 62 fF (g_np, g_nn), which pe_gates must drive.

Main tail overshoot at the gate crossing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the pre-driver's edges in the bench (20 to 80 % rise 48 ps, fall 26 ps
at the gate node, both started together) the gates cross low. Both N switches
are then off for about 30 ps, the N tail node falls from 0.30 V to 0.13 V at
typical (0.22 V to 0.07 V at ss, -40 C, where the P tail node also rises
40 mV), and the charge comes back as overshoot. Four changes were tried and
reverted.

- Driving the N switches from local inverters of the opposite gate brought
  boost0 to 0.34 dB at ss, -40 C, but the inverters pushed the pad edge to
  56 ps at the slow corner and the gp load to 164 to 169 fF.
- A NOR of gp and gn gating a catch device from the N tail to the replica
  never rose above 0.14 V at ss, -40 C, because both gates spend too little
  time below the PMOS threshold together.
- A 36u x 36u cap_cmim on each main tail node left boost0 at 0.96 dB and
  slowed the edge to about 59 ps.
- A source follower from VDD onto the N tail node, biased from a 50 uA diode
  over 3 kohm of rppd so that it conducts only when the node falls below
  about 0.15 V, brought boost0 to 0.61 dB at ss, -40 C. At ss, 125 C it
  leaked enough in steady state to run the CMFB out of range (common mode
  0.629 V), and the edge grew to 51.5 ps at both slow points.

The cut keeps the direct drive, and boost0 is 1.14 dB at ss, -40 C against
+-1 dB. Not fixed. A smaller main tail drain (shorter L for tails and diodes
together) is the next thing to try, because less node capacitance lets the
tail node fall further and the switches take over sooner.

Edge figure flattered by the feedthrough
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The earlier 24 to 32 ps pad edges were shortened by the emphasis gate kick,
which delayed the start of the edge and steepened its middle. With the kick
cancelled and the pre-driver's own edges, the 20 to 80 % pad edge is 44.7 ps
at typical and 49.5 to 49.8 ps at the slow corner, just inside the 50 ps
limit.

Main P switch at ss, -40 C
~~~~~~~~~~~~~~~~~~~~~~~~~~
In the runs with 120u switches the main P tail reached 0.146 V of Vsd over
a boosted bit at ss, -40 C. The switches were widened to 126u, which gives 0.151 V and raises the
gp load to 159 fF at the slow corner and 163 fF at typical.

CMFB left as it was
~~~~~~~~~~~~~~~~~~~
The amplifier was not changed in this pass. The common mode sits 3.3 to
14.6 mV from VDD/2 over the five points (largest at ff, 125 C and ss, 125 C),
against the 5 mV loop budget, and no loop-gain run has been made. From pads
at 0 V the common mode overshoots to 0.74 V at typical and 0.84 V at ss,
-40 C, and settles within 1 mV in 95 ns, 108 ns and 103 ns at typical,
ss, -40 C and ff, 125 C.

6. Pre-driver
=============

Slow rising edge in the first cut
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first cut (rppd 10u x 7u, about 189 ohm, a 50u pull-down and a 2u/4u then
8u/16u buffer) gave a 20-80 % rising edge of 48.9 ps at ss, 1.14 V, 125 C,
above the 45 ps target, because the rise is set by the load resistor and about
160 fF on gp. The resistor was cut to about 170 ohm (rppd 8u x 5u), the
pull-down to 48u and the buffer raised to 3u/6u then 12u/24u, which gives
42.9 ps.

Low level too close to the limit with a 40u pull-down
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A 40u pull-down with about 163 ohm gave a low level of 0.130 to 0.142 V at ss,
125 C, leaving almost no margin to 0.15 V. The pull-down was widened to 48u,
which holds the low level at or below 0.118 V at every corner run.

Supply current above the 6.0 mA budget
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A resistive-load edge costs current: the 20-80 % rise is about 1.39 C Vdd / I,
so 45 ps at the slow corner into the stated load needs about 6.6 mA at
typical. The edge was kept first, so the block draws 6.79 mA at typical
(6.49 mA static, the rest in the buffers) and 7.97 mA at ff, -40 C. This is
not fixed. Meeting 6.0 mA would cost about 48 ps of rise at the slow corner.

Rise too slow with the larger main switches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the main switch sizes found in the output-stage netlist (P 120u, N 28u)
in place of the stated load (P 60u, N 24u), the rise at ss, 125 C grows to
55.9 ps (49.8 ps at typical), because the gate load nearly doubles. Not fixed:
holding 45 ps would need about 135 ohm, a wider pull-down and roughly 8.5 mA
at typical (a scaling estimate, not simulated), so the switch sizes and the pre-driver current must be settled together.

Resized for the larger main switches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bench load is now the output-stage switch pair, P 120u (ng=24) and N 28u
(ng=6) at 0.13u, with 15 fF of wire. The old sizes gave a 55.9 ps rise at ss,
125 C into it. The load resistor was cut to rppd 12u x 5u (about 114 ohm at
typical), the pull-down widened to 64u, the first inverter trimmed to
3.6u/5.4u and the second resized to 12u/16u.

====================  ======  =======  =======  =======  =======
Corner                low V   rise ps  fall ps  delay    I mA
====================  ======  =======  =======  =======  =======
tt, 1.20 V, 27 C      0.100   37.5     24.0     105.8    9.97
ss, 1.14 V, 125 C     0.121   43.9     36.2     143.7    8.25
ss, 1.14 V, -40 C     0.093   41.7     30.9     137.3    8.64
ff, 1.26 V, -40 C     0.097   33.4     16.8     79.9     11.73
ff, 1.26 V, 125 C     0.130   34.9     20.6     86.1     11.20
====================  ======  =======  =======  =======  =======

Input capacitance, from the charge of one 35 ps input step, is 17.4 to
19.1 fF. Rise and fall delays differ by 4 to 10 ps.

Supply current above the 6.0 mA budget
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The block draws 9.97 mA at typical, 3.97 mA over budget. The static current
is (VDD - low level) / R, and R is set by the rise at ss, 125 C, where the
resistor is about 20 % above typical and drives about 190 fF (switch gates,
wire and pull-down drain). A 6.0 mA block would need about 190 ohm and give
roughly 60 ps of rise at that corner (scaled from the runs, not simulated).
An 11.5u resistor saves about 0.3 mA but leaves the rise at 44.7 ps, too
close to 45 ps. The budget can only hold with a different output stage, for
example an active pull-up, which changes the resistive-load stage of the
architecture.

Delay
~~~~~

At ss, 125 C the delay fell from 150.7 ps (old sizes, new load) to 143.7 ps.
At typical it is 105.8 ps, against 106.4 ps for the old sizes on the old load;
the old sizes were not run on the new load at typical. The input limit of 20
fF fixes the first inverter, and the two inverters took 53 and 64 ps in one probed sizing
at ss, 125 C to drive a 64u pull-down. One inverter with the opposite input
keeps the polarity, but a 4u/6u inverter driving the pull-down directly gave
61 to 64 ps edges at ss, 125 C, so it was dropped.

Bench output
~~~~~~~~~~~~

Every measure in the bench now writes to /dev/null, so that the log holds
only the nine figures. The rise and fall delays print on one line with no
equals sign.

7. Delay lines and window gates
===============================

Starving current limited by the switches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first starved stage ran 200 uA through 1u/0.5u switches, so the switches and not the
mirrors set the ramp and the four codes differed by only 2 ps each. The stage current was
lowered and the switches widened to 2u/1u, after which the code steps followed the
mirror current.

Charge sharing and reference kick in the starved stage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Starving devices of 1u length had large drain junctions precharged to the rail and a
large gate area on the reference, so each edge dumped charge into the ramp node and
kicked the PMOS reference by 40 mV with a recovery of about 3 ns. The starving devices
were shortened to 0.26u and both references got 150 fF plate capacitors.

Window gates far slower than the pre-driver
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A pass-gate split of 0.5u/1u and minimum splitter gates made the d_e to g_pp delay about
240 ps, because every stage drove a fanout of five or more into gate and junction
capacitance larger than first estimated. Resizing to a 3/6, 8/16 split and NAND/NOR
gates that drive the switch gates directly brought it to 120-145 ps at typical, still
about 85 ps above the assumed pre-driver delay. The replica leg was lowered from 27 to
20 units to carry that difference, which is not corner-tracked. Not fixed yet.

Window does not track over corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With a fixed 20 uA bias the longest window is 0.95 UI at typical and 1.10 UI at the slow
corner (0.79 UI fast), because the restoring inverters and the slow-ramp lag of each
stage are not set by the starving current and make up most of the late-minus-early
delay. The fix is a stage that is really starved (lower stage current, larger linear
ramp capacitance, stronger restoring inverters) so that the window is mostly C*V/I.
Not fixed yet.

Ramp stages that ramp on both edges of one pair
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A second cut, run in block benches but not adopted because it missed the window limit and
drew more current than the first, replaced the symmetric starved inverters with stages that ramp only one way:
a PMOS source charges a gate-oxide load from ground and an NMOS resets it at once, and a
pair of such stages ramps once on each data edge. The early and late lines got the same
two pairs so that their inverter delays cancel in the window. The code span then tracks
well (late code 3 minus code 0 is 0.353 UI at typical and 0.356 UI at the slow corner),
but the offset of the window does not: window 0 goes from 0.54 UI to 0.66 UI at the slow
corner and window 3 reaches 1.01 UI. The cause is that the early ramps use a quarter of
the late ramps' oxide load, so the early ramp is mostly switch and junction delay and
the two lines no longer cancel at the slow corner. The fix is to give the early line the
late line's ramp load and set its codes by current alone, and to move the code span down
by about 0.04 UI. Not fixed yet.

Every stage of that cut has a minimum threshold inverter driving a 4u switch, so each
fast stage costs 40 to 50 ps and a line is about 630 ps long at typical; each line also
draws about 540 uA over a 1010 run, above its 0.5 mA budget, because the ramp load is
recharged twice a bit in both pairs. A smaller switch and a buffer after each threshold
inverter would cut both.

Window gates driving the switch gates in one stage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Gates built as a NOR or NAND followed by a large inverter left the P-switch path 60 ps
behind the N-switch path, because the series PMOS of the NOR drove the 48u inverter. One
NAND per P switch and one NOR per N switch, each with the opening input next to the
output, brought the four opening delays within 18 ps at typical (24 ps slow), but the
split inverters then carry about 100 fF each and the closing edges slow to 52 to 55 ps at
typical and 73 to 79 ps at the slow corner, and the block draws 1.85 mA. Not fixed yet:
larger split inverters, or a third stage that only drives the P switch gates.

The same cut is worse at the slow corner at -40 C than at 125 C: window 3 is 1.15 UI and
the code span grows from 0.35 to 0.47 UI. At ss and -40 C the PMOS threshold is so high
that the oxide load leaves inversion before the ramp reaches the threshold inverter, so
the late ramps, whose load is mostly that oxide, lose their current-set slope; the
threshold inverter's own delay also grows. A plate capacitor, or an NMOS load that stays
inverted over the ramp, is the next thing to try on the ramp node. Not fixed yet.

8. Lane integration
===================

Swing above 340 mVppd at the end of 32-bit runs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the main tails at 3.15 mA the pad swing was 324 mVppd at DC but 363 mVppd at the end
of a 32-bit run, because the 24-inch line's skin loss raises its input impedance at the
run's fundamental (about 39 MHz) and the level has not reached its DC value after 12.8 ns.
The swing row is taken at the end of 32-bit runs, so the main tails were cut to 53 and 44
units (2.65 mA), which gives 307 mVppd at typical.

Register change during a run upset the mirrors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first txdc bench stepped pe_cur from 0 to 3 inside one transient. Each enable
recharges about 6 pF of tail gate and decoupling from the shared ibn_tx and ibp_tx diodes,
so the P and N emphasis currents differed for tens of nanoseconds, the CMFB ran out of
range and the common mode fell to 0.41 V. pe_cur is a register that is set before data, so
the bench now runs each setting from its own operating point.

Start-up run too slow at a 5 ps step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The 6 us of sequencer waits after power-down took over 10 minutes of CPU with the step
held at 5 ps. The start-up run now uses a 1 ns step ceiling (the data is static during the
waits and every data edge is a breakpoint) and KLU, and takes about 1 minute; the boost
runs keep a 20 ps ceiling.

Lane run cost
~~~~~~~~~~~~~
With a 5 ps step ceiling and ngspice's default solver a lane run of 100 ns went past 30
minutes at typical. KLU and a 25 ps ceiling (the clock edges and the transistor nodes set
the step anyway) brought 90 ns to about 8 minutes, 2.1 CPU seconds a bit, with the same
error count and an eye within a few millivolts of the fine-step run.

Stale duty code in the lane bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The lane bench held the DCC code at 16, the middle of the code range, from before the
corrector's table was known. Code 16 gives a 417 ps high time at typical and 422 ps at the
slow corner, so alternate bits differed by about 44 ps and the far-end eye at the slow
corner closed to 0.385 UI. The bench now holds code 9, the zero-skew code at typical.

Bias block caught in a partly started state
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
In mismatch sample 6 at the typical corner the operating point of the txdc bench put the
bandgap core at 0.2 V with the error amplifier's input pair below threshold, and a 3 us
transient from there stayed put, so the common mode read 0.47 V and the swing 42 mVppd.
The start-up circuit recognised only the zero-current state: at a fraction of a microamp
its sense copy still held the start node low. The start-up now copies the core current
into a 250 kohm rppd and keeps pulling the core up until that copy reaches about 60 % of
the nominal 4 uA unit, which tracks the corners because it is the reference's own resistor
type. Seeds 1 to 20 at typical and 1 to 5 at the slow and fast corners then came up at their
operating points, also when started from the stuck state's node voltages.

Emphasis handover gap
~~~~~~~~~~~~~~~~~~~~~
In the integrated transmitter the dummy steering path turned on only after the gate delay
of its NAND and NOR, so for 200 to 300 ps after each window closed the emphasis tails had
no path and fell to 0.04 V of Vds. This set tail_vds_min_v to 0.07 V at typical, against
0.15 V. The first three attempts below were run at typical and not kept; the fourth, steering
drives from pe_gates, is in the design.

Steering gates made strong
~~~~~~~~~~~~~~~~~~~~~~~~~~
The NAND and NOR that drive the steering dummies were 4u devices into about
250 fF of dummy gate, so steer_p and steer_n took about 300 ps per edge. At
pe_cur 3 the emphasis tails had no path for 150 to 250 ps after the window
closed. The series devices were widened to 24u (NAND) and 16u (NOR), and the
dummies were halved and tied straight to steer_mid without the replica
resistors, which keeps the tail level while halving the gate load. steer_p
now falls in 40 ps, but at typical tail_ep0 still reached 1.060 V (was
1.114 V) and tail_en0 0.070 V (was 0.042 V). The bench gave tail_vds_min
0.072 V against 0.071 V, boost0 2.22 dB (was 2.05 dB) and boost3 7.86 dB,
so the cut was not kept.

Cause: as the closing gate rises, the emphasis P switch leaves triode and
works as a source follower, so the tail node follows the gate with about
0.45 V of offset from g_pn = 0.2 V onwards. The tail reaches 1.05 V when the
gate is near 0.6 V, before any gate driven from that same edge has switched.
A dummy driven from the switch gates is always late by one gate delay plus
its input threshold, however strong it is.

Dummies driven straight from the opposite gates
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
On paper only. A series PMOS pair gated by g_np and g_nn (and a series NMOS
pair gated by g_pp and g_pn) has no gate delay, but the two paths then share
the current at the mid-rail gate crossing, where the P tail sits at the
crossing level plus one Vsg, about 1.1 V at typical. A lower crossing for the
P dummies needs g_np and g_nn to close before g_pp and g_pn, and the N
dummies need the opposite order, so one pe_gates timing cannot serve both.
The pair would also add about 200 fF of PMOS gate to g_np and g_nn.

Clamp at a fixed gate level
~~~~~~~~~~~~~~~~~~~~~~~~~~~
A 24u and a 48u PMOS from each P tail to steer_mid with their gates on
steer_mid (0.62 V), and a 6u and a 12u NMOS from steer_mid to each N tail
with their gates on an rppd divider at 0.51 V, left tail_ep0 at 1.108 V and
tail_en0 at 0.044 V at typical. At a Vsg of about 0.45 V the clamps carry a
small fraction of the 1 mA and 2 mA units. A clamp that holds the tail within
0.15 V of the rail needs a gate level that follows the threshold over
corners. At the slow corner the in-window tail level is also close to the
0.15 V floor, which leaves no room between the level at which the clamp must
stay off and the level at which it must carry the whole current. Not fixed.

Catch pairs at the main gate crossing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
boost0 is set by the main bridge. Near the gp and gn crossing (about 0.6 V)
both N switches are below tail_mn + Vtn (about 0.71 V) and both P switches
are above tail_mp - |Vtp| (about 0.48 V), so both main tails store charge:
tail_mn falls from 0.33 V to 0.18 V and tail_mp rises from 0.86 V to 0.93 V
at typical. The pads give the charge back as a 60 ps overshoot of about
40 mV differential. A 12u PMOS series pair from VDD into tail_mn and a 6u
NMOS series pair from tail_mp to ground, both gated by gp and gn, were meant
to conduct only in that dead zone. boost0 stayed at 1.94 dB against
1.92 dB with the same 5 ps debug deck, because the gates sit together below
about 0.75 V for too short a time and at too small a Vsg. Pairs large enough
to matter would add about 100 fF to gp and gn. Not fixed.

Next step
~~~~~~~~~
Make-before-break for both tails needs a dummy drive that leads the switch
closing. The cleanest way is a steering output from pe_gates that closes
one stage earlier than the switch gates, which changes the pe_gates and
txdrv port lists and the top level. The other option is a clamp whose gate
comes from a replica PMOS (and NMOS) diode biased from the tail mirror, so
that its turn-on level follows the threshold, sized to carry the whole unit
within 60 mV of the clamp level.

Make-before-break steering
~~~~~~~~~~~~~~~~~~~~~~~~~~
pe_gates now has two more outputs, steer_p (low while the P dummies conduct)
and steer_n (high while the N dummies conduct). txdrv takes them in place of
its NAND and NOR, and the top level carries them with 10 fF of wire each.
Each steering gate is a 2-stack: the late input at first-stage level
(l_pass or l_a) in series with the gate of the switch that stays off in that
window, which is high (P side) or low (N side) for the whole window. The
dummies therefore turn on one stage before the window gates close. They turn
off only after the window gate of that side has opened, because the same gate
node is the only remaining series path to the rail. The dummies keep the size
of the switches that they stand in for.

At typical, pe_cur 3, over the window after the third rising edge the
tails now stay at or below 0.879 V (P) and at or above 0.275 V (N), against
1.022 V and 0.152 V over the same window before. txdc gives tail_vds_min
0.240 V at typical, 0.216 V at slow and 0.272 V at fast, against 0.071 V,
0.169 V and 0.055 V before.

Steering gates on both edges' first stage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first cut fed the early edge's first-stage signals (e_a, e_pass) into the
steering gates as the series partners and widened the first stages of both
edges to 8u/16u. The load on d_e and d_l tripled, so the window opened about
40 ps later against the main edge and closed about 75 ps later. tail_vds_min
was 0.252 V, but boost3 fell to 6.71 dB and boost0 rose to 2.40 dB, because
the window's opening kick moved onto the main edge's overshoot. The early
inputs were dropped and the idle switch's gate became the partner, which
leaves the early path as it was.

Late edge delayed
~~~~~~~~~~~~~~~~~
The late first stage now drives 35u more gate per node, and the first stage
was widened from 3u/6u and 4u/8u to 6u/12u, so d_l (from the 4u/8u output of
the late line) carries about twice its former load. At typical d_l crosses
mid-rail about 29 ps later than before, and the window is that much longer.
The longest late code must stay below 0.98 UI at the slow corner with the
earliest early code, and that was not checked in this attempt. Fix: move the
first stage of the late edge into a stronger output stage of the late line,
or take the same delay out of the late line's code table.

Slow turn-off of the P dummies
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The pull-up of steer_p is a 2-stack of 8u PMOS into about 210 fF, so steer_p
reaches only 0.35 V about 50 ps after the window opens and about 0.6 V at the
end of the window. While it is low the P dummies take part of the emphasis
current, and boost3 falls from 7.05 dB to 6.87 dB at typical. With 12u PMOS
boost3 was 7.13 dB and tail_vds_min 0.242 V, but boost0 was 2.12 dB against
2.07 dB and the late and window gate loads grow, so the 8u pull-up was kept.

boost0 not changed
~~~~~~~~~~~~~~~~~~
boost0 is 2.07 dB at typical against 2.05 dB before. The peak sits at the main
edge (about 50 ps after it), not at the window close, so it comes from the
main bridge's gate crossing described for txdrv, which this attempt did not
touch.

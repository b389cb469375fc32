=====================
Aalspur design notes
=====================

Each design failure met while building the lane is kept here with its cause and fix,
block by block. A section that ends with *not fixed* is still open and is listed in
``signoff/pending`` where it moves a row.
Figures come from schematic ngspice runs (no extraction) of the block bench named beside
them, or of the ``txdc`` and ``lane`` benches, at the corner given, except where a section
names the extracted output stage, as chapter 15 and later sections of chapters 7, 10, 11,
12 and 14 do.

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

Ladder against the distributed line
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The channel test builds the same line in scikit-rf's distributed media from the
ladder's own R, L, G and C per metre, with the even and odd modes of each victim line
and its aggressor and the vias as lumped networks. The 0.25-inch sections add phase
that the distributed line does not have (9 degrees at 1.25 GHz and 73 degrees at
2.5 GHz for 24 inches), and the ladder loses 14.00 dB at 1.25 GHz where the line loses
13.72 dB. The one-UI pulse response of the 24-inch ladder in ngspice (10 ns at a 1 ps
step, no pads) differs from the line's by 7.9 % of its 0.20 V peak, mostly in the first
precursor (19.4 mV against 10.9 mV). The ladder and its own ABCD matrix agree within
0.07 %. The section error falls with the square of the section length (2.2 degrees
at 1.25 GHz with 0.125-inch sections), so halving the sections would cut it by four at
twice the element count and transient cost. The conductor loss is fitted on the ladder,
so the channel that the benches use is the ladder as it stands. A distributed line fitted
to the same 14.0 dB needs a 2.7 % larger skin scale, and in the link model with an ideal
driver it gives about 2 mV more eye height at 1e-12 than the ladder (see the link model
section). Not fixed.

2. Serialiser
=============

Divider clock-to-output too slow for the 2:1 stage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first div2 took q from the slave through three inverters, so ck to ck2 was
250 to 300 ps at typical and the data reached the 2:1 cell only 371 ps before its
latch closed, which would have left too little at the slow corner. The q driver
now sits directly on the slave node and qb on the slave inverter, and the slave
tristate was doubled. The data then reached the 2:1 stage about 300 ps before its
close at the slow corner, which is a timing and not a slack (see the sweep below).

Bench hold window shorter than the data period
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first bench looked for the next data change only half a clock period after
the closing edge, which at the 16:8 stage is before the flops launch again, so
the hold figure came out as an unset sentinel of one second. The window now runs
to one period less 20 ps and a window with no change is skipped.

Tree timed on lighter loads than the lane's
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first tree bench clocked the tree from a two-inverter stand-in for ckgen with
wire loads below the lane's (ck_parb 20 fF against 30 fF), and its setup figure
was the time from a data edge to the closing clock edge, which is not a slack.
That bench was replaced by ``benches/tree.py``, which builds its deck from the lane
subcircuit of ``circuits/lane.spice`` with only the transmitter left out. The clock
therefore runs from ck_in through ckin, dcc (at the lane bench's code 9), ckgen and
the four dividers with the lane's own wire loads. The parallel bits come from 16 kit
flip-flops on ck_par as in the lane bench, and the serial net carries its 30 fF of
wire and the input inverters of the three delay cells, each loaded by the first
stage that it drives in its cell. ``make tree`` runs every mode of the bench.

The table gives the nominal timing of each stage (``tree`` bench, schematic, every
divider starting low, 64 bits compared). Data to close is the time from the last
data edge at a stage's inputs to the rising edge of its clock pin, and close to data
the time from that edge to the next data edge. These are timings and not slacks,
because the latches need part of them.

==============  ========  ========  ========  ========  ========  ========
Stage           Data to close (ps)            Close to data (ps)
--------------  ----------------------------  ----------------------------
\               Typical   Slow      Fast      Typical   Slow      Fast
==============  ========  ========  ========  ========  ========  ========
16:8            2929      2823      3003      3441      3539      3377
8:4             2648      2422      2801      444       625       324
4:2             1178      1009      1295      352       495       257
2:1             430       281       532       283       399       209
==============  ========  ========  ========  ========  ========  ========

The first bit of a word leaves the serial net 8308 ps after the ck_par edge that
launched it at typical, 8111 ps at the slow corner and 8425 ps at the fast corner.

Setup slack at the 2:1 stage by a delay sweep
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The slack is found by adding delay at one stage boundary until the serial bits go
wrong. For setup, a bench delay cell (two kit inverters with a swept capacitor
between them) is put into every input net of the stage. For hold, a four-inverter
cell goes into the clock pins of that stage and of every later stage, so that only
that stage's close moves against its data. The added delay of a run is the cells'
own delay at every edge plus the drift of their inputs against the nominal run,
less the drift of the other side. A run has the right bits when every compared bit
leaves in order 0 to 15 and the word leaves when the nominal word does, or later by
the added delay in a hold run. A run with right bits counts at the smallest delay
that any of its edges was given and a run with wrong bits at the largest, so the
slack lies between the two figures below. Even with no capacitor the cells add
about 94 ps at the slow corner, so a slack below that cannot be seen.

Only the 2:1 stage has less than 500 ps of data to close at the slow corner, so
setup was swept there alone. Hold was not swept. Its smallest timing is close to
data at the 2:1 stage, 399 ps at the slow corner and 209 ps at the fast corner,
and ``tree.py sweep hold:2_1`` runs that sweep.

=========================  ==========  ===========  ======================
Sweep (slow corner)        Right bits  Wrong bits   Runs
=========================  ==========  ===========  ======================
Setup, 2:1, first search   94.2 ps     169.9 ps     5 steps, 48 bits each
Setup, 2:1, denser words   92.6 ps     153.1 ps     2 steps, 48 bits each
=========================  ==========  ===========  ======================

With 281 ps from the data edge to the close, the 2:1 latches need between about
130 and 190 ps of it at the slow corner, more than the mid-rail timing suggests.
The latch's inner nodes were not probed, so where that time goes is not known.
The second search was stopped after two steps. The slack lies between 93 and
153 ps, so it was not shown to reach 100 ps. The plan's own condition, data at
least 100 ps before the close counting the divider and the previous mux, is met
with 281 ps of timed margin. *Not fixed* as a slack. The next run is the whole
search (``tree.py sweep setup:2_1``), and if the slack is short a faster div2
output or a stronger 4:2 mux output would gain it.

Bit order from every divider start state
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each div2 toggles only on the rising edge of its own input clock, so a divider
that starts with q high moves its output and every clock after it by one period of
its input. The stages and the flip-flops that those clocks drive move with them,
and the fourth divider drives only the logic clock. The bit order should therefore
not depend on the start state, and only the time from ck_in to the pad should. The
``tree_states`` mode runs the tree once from each of the 16 states (``.ic`` on the
master and slave nodes of every divider) and launches the data on the first ck_par
edge that the state gives.

The table gives the 16 runs (``tree_states``, schematic, typical corner, 32 bits
compared a state). Every state sends d0 first and d0 to d15 in order with no bit
wrong, so the dividers need no reset. The time from the launching ck_par edge to
bit 0 at the serial net stays within 26 ps (8268 to 8293 ps), and the time from the
first ck_in edge moves in whole ck periods with the first ck_par edge.

=============  =================  =========  ==========  =========  ====================  ===================
Dividers high  First ck_par (ns)  First bit  Order       Errors     Launch to bit 0 (ps)  ck_in to bit 0 (ps)
=============  =================  =========  ==========  =========  ====================  ===================
none           1.409              d0         d0 to d15   0 of 32    8293                  9578
1              2.214              d0         d0 to d15   0 of 32    8288                  10378
2              3.010              d0         d0 to d15   0 of 32    8293                  11178
1, 2           3.810              d0         d0 to d15   0 of 32    8292                  11978
3              4.627              d0         d0 to d15   0 of 32    8276                  12778
1, 3           5.427              d0         d0 to d15   0 of 32    8276                  13578
2, 3           6.235              d0         d0 to d15   0 of 32    8268                  14378
1, 2, 3        7.035              d0         d0 to d15   0 of 32    8268                  15178
4              1.410              d0         d0 to d15   0 of 32    8293                  9578
1, 4           2.215              d0         d0 to d15   0 of 32    8288                  10378
2, 4           3.010              d0         d0 to d15   0 of 32    8292                  11178
1, 2, 4        3.810              d0         d0 to d15   0 of 32    8292                  11978
3, 4           4.627              d0         d0 to d15   0 of 32    8276                  12778
1, 3, 4        5.427              d0         d0 to d15   0 of 32    8276                  13578
2, 3, 4        6.235              d0         d0 to d15   0 of 32    8268                  14378
1, 2, 3, 4     7.035              d0         d0 to d15   0 of 32    8268                  15178
=============  =================  =========  ==========  =========  ====================  ===================

Divider start levels against a high clock
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first start-state runs set every divider's master to the inverse of its slave.
Behind a divider that starts with q high the clock starts high and the slave latch
is open, so that slave took its master's level at once, the next divider toggled at
time zero and ck_par rose at 0.47 ns instead of 2.20 ns. Such a divider now starts
with its master and slave at the same level.

Sparse words from the all-ones PRBS15 state
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

PRBS15 from the all-ones state gave the 16 launched words only 81 edges in 256 bits,
and a start-state run found 5 edges at the serial net over 48 bits, too few for a bit
grid. The words now start from state 0x4D21, which gives 137 edges and at least 16 in
every 32 bits. The nominal timing in the table above and the first setup search were
run with the earlier words, which put fewer edges on each stage input.

Rise and fall delays of the last stage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On 1010 every stage before the last holds a static level, so the last stage then acts
as a clocked inverter followed by its output driver. A rising data edge on the serial net
is made by the stacked NMOS select of one branch and then the driver's PMOS, and a falling
edge by the stacked PMOS select and then the driver's NMOS. With 1 um and 2 um in both
devices of each stack and a 2u/4u driver, the falling serial edge lagged the rising one at
every corner. The stacks behaved unlike the driver's single devices, so no driver ratio
balanced all three corners. A driver alone at 2.4u/4.0u gave +0.1 ps at typical and
-5.5 ps at the fast corner, and at 2.4u/4.4u +9.1 ps and +0.8 ps.

The data device of each branch is now twice its select device (2 um NMOS, 4 um PMOS),
so the select switches close to the rail like a single device, and the driver is
2.4u/4.3u. The select devices keep their sizes, so the gate load on ck and ckb is unchanged,
and the latch input devices that load the previous stage's output are unchanged too.
Doubling the select devices as well (more ck and ckb load) gave a larger spread between
the corners (+12.1, +15.6 and +2.4 ps) and was not kept.

The figures come from scratch decks built from the duty bench's pattern deck and cut to
the clock path and the last stage (schematic). ckin, dcc, ckgen, the first two dividers and
the filters carry the lane's wire loads, the bench clock has 46 % duty, the 4:2 outputs are
held at the word's levels and the serial net carries its 30 fF of wire and the input
inverters of the three delay cells, each loaded by the switch pair that it drives. The
codes are 18 at typical and fast and 14 at the slow corner. Widths are read over 18 whole
bits from 4 ns on, at the serial net's local mid-level, and the words 0x5555 and 0xaaaa are
averaged, which removes the clock part. A positive figure widens the data-one bits. Before
the change the cut deck gave +5.2 ps (typical) and +2.7 ps (slow) for the select stage and
+12.2 ps and +20.2 ps for the driver, against +5.8, +1.7, +13.1 and +21.0 ps in the whole
lane (see Sources of the edge part, under the duty bench).

The next table gives the alternate-width difference at the serial net, the select
stage's share of it (read at y_n) and the delay from the ck crossing to the serial
crossing for each data edge, before and after the change.

==========  ==========  ========  =========  ===========  ===========
Corner      Cell        Mux ps    Serial ps  Rise ps      Fall ps
==========  ==========  ========  =========  ===========  ===========
Typical     before      +5.2      +17.4      138.9        148.0
Typical     after       +4.2      +1.2       123.4        124.1
Slow        before      +2.7      +22.9      195.6        206.7
Slow        after       +1.0      -0.2       174.2        173.8
Fast        before      +0.2      +7.1       102.5        106.7
Fast        after       +0.1      -1.4       90.0         89.3
==========  ==========  ========  =========  ===========  ===========

The balance rests on the driver ratio. A change of 0.1 um in the driver's PMOS moves
the serial figure by 1.4 ps (fast) to 3.2 ps (slow), so mismatch in the driver will spread
it, and no mismatch samples were run. The larger data devices load a_hold and b_late with 6.6 um of gate in
place of 3.6 um. In a scratch deck at the slow corner, with the data of latch A rising
through an inverter pair, latch A took data that arrived 145 ps before the close of its
clock before the change and needs 153 ps after it, judged by the serial level 450 ps after
the close (eight bisection steps, 1.4 ps apart). Larger hold inverters made this worse
(171 ps in an earlier form of the same deck), because they load a_n.

The next table gives the ``tree`` bench at the slow corner (schematic, nominal mode, 64 bits
compared) with the cell before the change, run from the same bench script on a netlist
that held the earlier cell, and after it. Every bit was sent right in both runs. The
faster stage outputs give the 2:1 stage 13 ps more data to close, more than the 8 ps more that
its latch now needs, and take the same from close to data.

============================  ========  ========
Timing (slow corner)          Before    After
============================  ========  ========
Data to close, 4:2 (ps)       1014.7    1025.9
Data to close, 2:1 (ps)       278.1     291.3
Close to data, 4:2 (ps)       472.8     461.2
Close to data, 2:1 (ps)       397.4     384.8
Launch to bit 0 (ps)          8090.5    8062.8
Errors                        0 of 64   0 of 64
============================  ========  ========

At the fast corner, where close to data is smallest, the same pair of runs gave 207.6 and
200.8 ps at the 2:1 stage and 245.4 and 239.1 ps at the 4:2 stage, with every bit right.
The latch input devices did not change, so their hold need should not either, but the hold
sweep (``tree.py sweep hold:2_1``) was not run.

The ``duty`` bench at typical (schematic, 62 bits of the lane, kept code 18 before and
after) gave an edge part of 38.1 ps and a larger difference of 40.8 ps before the change,
and 13.7 ps and 17.6 ps after it. The residual at the kept code (-0.46 ps) and the ckgen
sum (-0.40 and -0.41 ps) did not move. The pads gain more than the serial net, probably
because the sharper serial edges also change what the replica's input inverter adds,
which was not probed. The rest of the
edge part comes from the replica delay, so row duty is still missed.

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
reaches about 4 ps near the ends. The capacitor corrector described below
replaced this stage.

Comparator memory from the output latch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first StrongARM fed outn and outp straight into a NAND set-reset latch.
The NAND input capacitance depends on the held state, so the two output nodes
were loaded unequally and the comparator repeated its previous decision for
inputs up to at least 3 mV. Equal inverters now buffer outn and outp into a
NOR latch, and the ramp run shows a systematic offset below 1 uV.

Scattered decisions at the fast corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
In the duty bench's comparator run at the fast corner (ff, 1.26 V, -40 C) the
straight decisions changed 13 times between -9.1 and +9.6 mV of input and the
swapped ones 11 times between -13.9 and +6.5 mV. The filter difference was
smooth at every decision, and the same deck with reltol tightened from 1e-3 to
1e-4 flipped once at -0.1 mV, so the scatter came from the solver rather than
from state held in the cell. The 2u/0.13u tail pulled the pair's drains down
within a few tens of picoseconds at ff, and in so short an integration the
node errors that the default tolerance allows were worth several mV of input.
The tail is now 0.5u/0.5u, which limits its current and stretches the
integration. The same comparator deck at the default tolerance (schematic, 75
decisions a pass) then flips once in each pass at every corner, with the
straight and swapped flips at -0.085 and -0.083 mV (fast), 0.133 mV (typical)
and 0.086 and 0.084 mV (slow). The block bench, at a 50 ps step, did not show
the scatter with either tail.

Zero-skew code moves with the corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Skewing the inverter after the fine stage moved the zero-skew code by a
different amount at each corner (typical 14 to 9, fast 18 to 13.5 for the
same change), because the ramp slope it acts on differs. The zero-skew code is
now 9 at typical and 8 to 14 over the corners, so the fine band is lopsided
(about -26 to +56 ps at typical). Centring it needs the offset set inside the
current-ratio design, not by an inverter threshold. The two-stage capacitor
corrector described below holds the offset (see Offset over the corners).

Current legs cannot give both reach and fine steps
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The figures of the clock notes from here on come from the code-table run of
``benches/clockruns.py`` (schematic, five clock periods a code, the last two
high pulses measured) or from the ``dcc`` bench where it is named.

A step of a current-starved ramp goes as the inverse square of the current, so
a uniform current code is finest where the current is largest, and the reach
then needs long base delays or a separate end stage that jumps. A sizing search
over base and leg currents on that ideal form (a scratch script, not kept) found
no cut with steps below 3.8 ps around the 46 % balance and a span of 210 ps, and
none below 5.8 ps once each edge was held under 140 ps. The corrector now
switches capacitance onto ramp nodes, where a step is the ramp's resistance
times the added capacitance, and its code has three bands (coarse, fine and
coarse) with one decoded switch a leg.

Starved sources kicked their bias
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first capacitor cut charged its ramps from mirrors of the rppd reference
(128 units, about 400 uA). The drains swing with the clock and coupled into
vbp through the gate-drain capacitance, and 3 ns after start the falling edge
of ckb still moved by about 10 ps a period at the slow corner at code 31.
The mirrors were replaced by rppd resistors, which leaves no bias node.

Series band switches
~~~~~~~~~~~~~~~~~~~~
The high legs first sat behind shared switches on dcc4 and then dcc3. The node
between them joined xr at code 16, a step of 19.3 ps in the middle of the fine
band at typical, and the next one a step of 13.8 ps at code 24. On the low legs
a stack of three PMOS switches limited the current so much that the caps
followed the ramp only in part, and codes 0 to 7 spanned 11 ps instead of about
60 ps. Each leg now has one switch whose gate is decoded from the code.

Offset over the corners
~~~~~~~~~~~~~~~~~~~~~~~
With one stage slow on its rising ramp and the other on its falling ramp, the
error at code 8 with a 50 % clock was 21.1 ps at typical, 17.5 ps at fast and
34.4 ps at slow, so a 46 % clock balanced below the fine band at the slow
corner. A higher inverter threshold delays a rising ramp and advances a
falling one, and through the chain both lengthen the high time. Both stages
now ramp on the rising edge, with the second stage behind one more inversion,
and the same point reads 19.4 ps, 15.4 ps and 22.5 ps.

Ramp nodes not emptied in a short phase
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
At the slow corner a 60 % bench clock at code 0 left +25.9 ps, although the
50 % table reached -109.5 ps there, so the residual row read 25.9 ps against
10 ps. The second stage lost 36.5 ps of its skew, because its node is emptied
while a3 is high, which with a 60 % clock is only about 257 ps, and the 3u
pull-down did not empty the low legs in that time, so the next ramp started
above ground. Both pull-downs were widened to 8u and the inverter before the
second stage to 2u/4u, and the same point now reads +1.6 ps. The wider
pull-downs empty the fine legs fully as well, which raised the fine steps
at slow by about a fifth, so the caps were cut back.

Clock sum off by the complement path
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The ck and ckb high times added to 4.2 ps (typical), 2.2 ps (fast) and 5.5 ps
(slow) more than the period at every code. The sum error is the duty
distortion of the true path plus that of the complement path, and the
complement path has one inverting stage that nothing pairs, so its rise and
fall imbalance stays and moves with the corner. The cross-coupled output
inverters were raised from 0.5u/1u to 2u/4u, half the output drivers, and the
sum at code 16 with a 50 % clock became -0.32 ps, +0.48 ps and -0.09 ps.

Output drivers unbalanced at ff and 125 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The crossed-corner runs found the ck and ckb high times adding to 2.1 to
2.5 ps more than the period at ff and 125 C, at every code and input duty,
and the ``dcc`` run at ff, 1.26 V, 125 C with bcs passives read 2.28 ps
(``dcc`` bench on the circuits of commit 60a6490, recorded at commit cd87f4b). Probes of
every ckgen node at code 16
with a 50 % clock (schematic, one period at 1 ps steps) showed that t3 and c3,
the inputs of the output drivers, reached that corner with nearly equal rise
and fall imbalance (0.56 ps apart), and that the output stage added 3.1 ps.
Each output driver rose about 1.5 ps sooner than it fell, and the two drivers'
shares add in the sum, where at -40 C they added 0.4 ps. The same deck with
fs and sf transistors, which are not corners of the project and served only
to gauge the sensitivity, read -8.7 and +10.6 ps at 125 C, so the sum followed
the balance of N and P drive roughly as one unpaired inverter does.

No single width removed the spread. Wider output drivers pulled the ff, 125 C
point down but separated the ss points at -40 and 125 C, because the slower
edges at the driver inputs let the output stage follow its switching
threshold, and a stronger cross pair raised the hot points against the cold
ones. The widths were therefore set together. The sum at code 16 was fitted
linearly in eleven widths over the points of the table below, a minimax step
was taken from the fit, and the rounded sizes were simulated again. The output
drivers are now 6u/12u (11.75u for the ckb P device), the cross pair
2.8u/5.2u, the drivers before them 1.8u/3.6u, t2 and c2 0.9u/1.8u and t1
0.85u/1.7u. In every sizing tried, the difference between ss and ff at -40 C
and the same difference at 125 C stayed about 2.4 ps apart, so about 0.6 ps is
the best worst case that this topology gives, and the sum moves by 0.2 to
0.7 ps for a 1 % change in one P width of the output stage.

The sum at code 16 with a 50 % clock is given below for both sizings
(schematic, one code a deck, five periods, the last two pulses, scratch decks not
committed, recorded at commit cd87f4b).

===========  ======  ======  ========  ============  ============
Process      VDD     Temp    Passives  Before (ps)   After (ps)
===========  ======  ======  ========  ============  ============
tt           1.20 V  -40 C   typical   0.61          0.31
tt           1.20 V  27 C    typical   -0.33         -0.52
tt           1.20 V  125 C   typical   1.00          0.12
ff           1.26 V  -40 C   bcs       0.29          -0.29
ff           1.26 V  125 C   bcs       2.32          0.59
ff           1.14 V  125 C   bcs       2.36          0.75
ff           1.14 V  125 C   wcs       2.41          0.64
ss           1.14 V  -40 C   wcs       0.67          0.70
ss           1.14 V  125 C   wcs       -0.04         -0.50
===========  ======  ======  ========  ============  ============

Reach down at ff and 125 C
~~~~~~~~~~~~~~~~~~~~~~~~~~
At ff, 1.26 V, 125 C with bcs passives the ramp resistors are at their lowest
and the reach down read 78.5 ps against 80 ps (same run as above). The largest
low leg (l2) now holds 22 unit caps instead of 20, with 11 switches, which
moves codes 0 to 3 down by about 4.5 ps at that point. The step from code 3 to
4, where l2 is exchanged for l1 and l0 and which was the smallest of the low
band (8.4 ps), grows to 11.6 ps, and the other low steps grow by 0.3 ps at
most. The largest low step at ss, 1.14 V, 125 C (code 0 to 1) went from 19.1
to 19.4 ps in the scratch code table.

46 % balance on the carry at the slow corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The new ckgen lowered the high-time error of ck by 1.0 to 1.8 ps over the
corners, which moved the 46 % balance at the slow corner, 125 C, from code 14
onto the carry between codes 15 and 16, a step of 2.54 ps against 2.5 ps (``dcc`` bench
with the new ckgen and the trim at nine units, not committed, recorded at commit cd87f4b,
only its log kept). At the slow
corner the carries between codes 15 and 16 and between 23 and 24 step 2.7 to
2.8 ps, against about 2.1 ps for the other fine codes. The trim on xs went
from nine units to six. Each unit raises the table by about 0.85 ps at the
slow corner and 0.57 ps at the fast corner, so the balance sits between codes
13 and 14 at 125 C and between 14 and 15 at -40 C, off the carry at both ends.
The reach down at ff, 1.26 V, 125 C gives back 1.7 ps of what the l2 leg
gained.

Cost of the corrector bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~
One ``dcc`` run took 354 s of CPU at ff, 1.26 V, 125 C. The code table at
50 % (32 codes) took about 110 s, the searches at the six other input duties
(27 codes, two neighbours either side of the guide's code) about 76 s and the
detector ripple run (154 ns of the whole clock path with the divider chain and
the comparator) about 176 s. The searches now start one code either side of
the guide, and the ripple run stops half a word clock after the tenth
decision, where it ran two more word clocks, and measures exactly ten
decisions as its row says. The code table keeps five periods a code, because
the high time at code 31 was still 3.4 ps short in the first pulse.

After the change the run at the same point took 372.9 s of CPU, with the
searches at 17 codes and the ripple run at 122 ns. The machine carried more
load during that run, and the unchanged code table took 131 s against 110 s
before. Scaled by that ratio, the run costs about 315 s, of which the table
takes 110 s, the searches 60 s and the ripple run 145 s. The part figures come
from the file times of the single-threaded runs. The code table and the ripple
run are what remains, and both are held by the words of their rows (every
neighbouring code at 50 %, and ten decisions).

Corrector rows at both temperatures
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the three changes above, the ``dcc`` bench was run at each locked corner
at -40 and 125 C (schematic, no mismatch samples), as

``signoff sim signoff/aalspur.toml dcc --corner CORNER --at temp=-40,125 -j 1 --samples 0``

on the circuits of commit cd87f4b, which records the runs, with each temperature run on its
own at typical. Every row is met, as the following table shows.

=====================  =======  =======  =======  =======  =======  =======  =======
Figure                 Limit    tt       tt       ss       ss       ff       ff
                                -40 C    125 C    -40 C    125 C    -40 C    125 C
=====================  =======  =======  =======  =======  =======  =======  =======
Residual (ps)          <= 10    4.74     6.04     6.44     6.71     6.57     4.73
Largest step (ps)      <= 20    16.12    15.51    18.63    19.36    14.53    13.36
Balance step (ps)      <= 2.5   1.64     1.72     2.03     1.94     1.47     1.43
Balance codes                   17, 18   16, 17   14, 15   13, 14   18, 19   18, 19
Reach up (ps)          >= 80    98.0     99.7     133.6    142.2    86.3     86.6
Reach down (ps)        >= 80    104.0    94.9     113.7    109.5    90.3     82.0
Clock sum (ps)         <= 1     0.408    0.199    0.857    0.652    0.406    0.691
Filter ripple (ps)     <= 0.5   0.217    0.290    0.097    0.020    0.244    0.119
CPU (s)                         390      380      397      373      407      373
=====================  =======  =======  =======  =======  =======  =======  =======

The clock sum at ss, -40 C is highest at code 0 with a 60 % clock (0.857 ps)
and reads 0.69 to 0.78 ps over the fine band at 50 %, so its margin is the
smallest of the table. The largest step at ss, 125 C is the code 0 to 1 step
of the low band. At the typical corner's own 27 C the clock sum reads 0.569 ps, the
residual 5.33 ps and the balance step 1.78 ps, and at the fast, hot, low crossing (``dcc``
on ``benches/crossed.toml``) the clock sum reads 0.672 ps and the reach down 85.8 ps, with
every row met at both points. The ``dcc_balance`` row over its four mismatch samples at
typical reads 1.67 to 1.79 ps (``dcc_balance`` bench at typical). These runs are on the same
commit.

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

CMFB loop with the line attached
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The ``cmfb_loop`` bench breaks the loop at the trim gate inside a copy of the
transmitter taken from the top level, with a series voltage and a shunt current
injection, and the 24-inch line, its receiver and the quiet aggressors attached.
The amplifier above gave 3.8 to 45.3 degrees of phase margin, crossing unity at
4.0 to 9.3 MHz, and a loop error (vcm_sense less vref) of -18.3 to +3.3 mV. The
line's 164 pF of common-mode capacitance and about 1.6 kohm of tail output
resistance put a pole near 0.6 MHz, and the amplifier's output pole (1.2 MHz at
typical, 125 C) sat beside it, so both poles were spent by the unity crossing.
The amplifier's gain was 16 there, because the reference-side input device
(L = 1u) ran at 0.22 V of Vds, and the loop error is the gap between
the amplifier's balanced output level and the trim gate voltage divided by
that gain.

The amplifier was changed as follows.

- A series rppd of 24.7 kohm and a 70u x 70u cap_cmim (7.4 pF) from vcmfb to
  ground replace the 25u x 25u capacitor. The line's capacitance becomes the
  dominant pole and the amplifier is flat at gm x 24.7 kohm above its zero at
  0.9 MHz, so the loop crosses unity as an integrator.
- The input pair is 8u/8u and the tail and its diode 16u/1u, which lowers the
  tail node and leaves the reference-side device 0.30 V of Vds at ff, -40 C.
- The mirror load is 10u/4u. Its balanced level (0.48 V at ss to 0.66 V at ff)
  brackets the 0.50 to 0.66 V that the trim gate needs, so the error splits
  about evenly between ss and ff.

The loop now crosses unity once, and above 20 MHz its gain stays below
-21.5 dB, so neither line resonance comes near unity. The table gives the
``cmfb_loop`` figures (schematic, small-signal, steady data).

=======  ======  ============  =========  ============  ===========
Corner   Temp    Margin (deg)  Unity MHz  DC gain (dB)  Error (mV)
=======  ======  ============  =========  ============  ===========
tt       -40 C   57.3          4.41       48.5          -0.12
tt       125 C   67.7          1.70       38.4          +0.25
ss       -40 C   56.3          4.21       52.5          +3.23
ss       125 C   69.2          1.40       38.7          +4.75
ff       -40 C   59.9          4.32       42.9          -3.76
ff       125 C   68.5          1.76       31.9          -4.57
=======  ======  ============  =========  ============  ===========

From power-down release with the pads at 0 V (``cmfb_start`` bench, steady
data, 6 us of waits, each corner at its own temperature) the common mode rises
after the bias starts, overshoots once to 0.808 V (tt), 0.822 V (ss, 125 C) and
0.772 V (ff, -40 C), and settles within 1 mV in 1.28, 1.58 and 1.01 us, with
no swing beyond 1 mV after the overshoot. After the waits it sits at 0.5995, 0.5742 and
0.6260 V, 0.04, 4.75 and -3.76 mV from vref. The settling is slower than the
95 to 108 ns of the old amplifier but ends inside the first 2 us wait.

Main gate crossing with separate drives
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The main P and N switches now take four drives from the pre-driver (gpp, gpn, gnp,
gnn). The P gates cross low and the N gates cross high, so each main tail keeps a
conducting switch through the crossing. In a scratch deck of the transmitter into the
24-inch channel (schematic, 292 bits at pe_cur 0) the main N tail dips 12 mV at the
crossing at ss, 125 C, against 100 mV with the shared drives, and the first UI no longer
overshoots.

Main bridge back at 3 mA
~~~~~~~~~~~~~~~~~~~~~~~~
A first cut at 3 mA kept 5 % more tail units (63) and settled at 324 mVppd at typical
and 353 mVppd at ff, -40 C in the scratch deck (96-bit runs), above 340 mVppd. An ideal
2.95 mA source through the same channel settles at 308 mVppd, so the main tails lose far
less than 5 % at their 0.2 to 0.3 V of Vds. They now carry 60 P units and 50 fixed N
units, with the trim device widened from 24u to 26.8u to keep its share, and settle at
310 mVppd at typical and 285 to 287 mVppd at ss, 125 C and ss, -40 C.

Emphasis tails charged through the window at pe_cur 0
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the crossing charge gone, boost0 fell to -0.98 dB at typical and -1.09 dB at
ss, 125 C in the scratch deck, against -0.63 to -0.66 dB for an ideal current source
through the same channel. At pe_cur 0 the emphasis tails are off and their nodes rest at
the replica's mid level, so every window connects them to the pads through weakly
conducting switches. Over the window the P tail nodes rise about 80 mV and the N tail
nodes fall about 45 mV at ss, 125 C, which takes about 7 % off the differential level
until the window closes. The shared drives hid this behind the overshoot of the
crossing. The window gates now stay closed at pe_cur 0 (see Window gates held closed at
pe_cur 0, in the chapter on the pre-emphasis window).

Boost at pe_cur 3 lower with the main bridge at 3 mA
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The ``txdc`` bench (schematic, 96-bit settled runs) gives boost3 of 4.78 dB at ss,
125 C, 5.51 dB at ss, -40 C and 1.30 to 1.49 dB at the fast corner, against 6.13, 6.44 and
4.03 to 4.48 dB with the shared drives at 2.65 mA. At the fast corner the first UI peaks
50 to 64 % above its own centre-half level, so most of the window falls on the edge. The
emphasis now adds 3 mA to 3 mA instead of to 2.65 mA, which the two-tap estimate puts at
0.55 dB. These runs also carried a replica delay with an added inverter pair, so the
main edge moved against the window by more than the pre-driver's own change, and the
share of each is not separated. Early code 3 in place of 1 in the scratch deck at ff,
-40 C (pe_cur 3, 292 bits) gave 1.12 dB against 1.76 dB, but it also shortens the window.
Not fixed: the main edge and the window must be aligned again at every corner, with the
replica and the pre-driver together.

Loop error at the amplifier's range end
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the trim device widened to 26.8u for the 3 mA bridge, the ``cmfb_loop`` bench read a
loop error of 5.82 mV at ss, 125 C (3.48 mV at -40 C) and -3.55 to -3.91 mV at the fast
corner, against +-5 mV. The trim gate needs 0.70 V at ss, 125 C and 0.51 V at ff, -40 C,
because its 0.45 to 0.59 mA sits at a high current density and follows the NMOS threshold.
The amplifier's balanced level (VDD less one Vsg of the load) moves the other way, from
0.48 V at ss to 0.65 V at ff, and the amplifier gain was only 36 at ss, 125 C. The gain was
set by the pair's output conductance, about 1 uS at 8 uA, which halo devices keep at long
channel: a 16u/16u pair changed the error by 0.4 mV and cost 15 degrees of margin through
the larger sense-side gate.

Three fixes were tried and none was kept.

- A 54u trim device brings the gate need to 0.43 to 0.53 V, but at ff, 125 C the amplifier
  output then sits at 0.41 V, where the reference-side input leaves saturation and the error
  reached -20.8 mV. Phase margin fell to 40 degrees with the larger trim gm.
- Cascodes biased from two diodes to ground, fed from a mirror leg, gave -2.9 to +2.6 mV,
  but the fixed cascode gate latched the amplifier off in the ``txdc`` start-up run at ss,
  -40 C, where the pads rise to 0.9 V. The sense side then stops conducting, the feed leg
  follows it, and the common mode stayed at 0.93 V.
- A cascode pair (8u/0.5u) on the input pair, with its gate one Vgs of a 1u/4u diode above
  the tail node and fed through 100 kohm of rppd from VDD, and the loads narrowed to 7u/4u,
  gave -2.67 to +2.72 mV with 55.3 to 74.8 degrees of phase margin over the six points
  (``cmfb_loop``, schematic, small-signal), and a start-up peak of 0.69 to 0.73 V. It was not
  kept, because the specification names a five-transistor amplifier, and a cascoded one is a
  change of the architecture that needs its own review first.

That amplifier, with the 26.8u trim device, read 13.5 mV at the crossed corner with ss
devices and bcs passives (see Crossed corners). The PMOS input pair of the next section but
one met both and was taken out again. Not fixed.

Start-up time step at a 24u trim
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
A 24u trim device, which split the loop error a little more evenly, stopped the ``txdc``
start-up run at ss, -40 C with a time step too small 34 ns after the power-down release,
while the bias was still rising and the pads sat at 0 V. The 26.8u trim with either amplifier
ran through, and so did the 24u trim with method=gear, with rshunt = 1e12 or with a 1 ns
ceiling. The cause was not found, and the trim was left at 26.8u. The bench's later shunt
(see Operating points of the txdc runs) covers this case as well.

Tail hold across the window crossing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
At early 0 and late 3 the slow corner's gate windows run past one UI, and in a one-bit pulse
all window gates of a bridge are off for about 90 ps before the late edge opens the next
window. The steering drives wait for a closing gate to cross their input threshold, so the
emphasis tails had no path and the N tails fell to 0.043 V at ss, -40 C (see Emphasis tails
collapse at a one-bit pulse, under the delay lines). Each emphasis bridge now has a cap_cmim
between its P and N tail nodes (1.4 pF on the 1 mA bridge, 2.9 pF on the 2 mA bridge), so
the two tails pass their current through it whatever the gate timing, at about 0.07 V per
100 ps. An NMOS switch gated by the bridge's enable connects its low plate, because a bare
capacitor would be charged from the pads in every window at pe_cur 0. The record of the
attempts is in the attempts on row tail_headroom. The table gives the ``txdc`` figures with
the capacitors (schematic, 96-bit settled runs at the three corners, on the circuits of
commit 08c5c4a before its pre-driver loads, recorded at that commit).

=========  ============  ===========  ===========  =============  =======  =======
Point      Tail Vds (V)  boost0 (dB)  boost3 (dB)  Swing (mVppd)  vcm (V)  CPU (s)
=========  ============  ===========  ===========  =============  =======  =======
ss, -40 C  0.161         -0.836       5.64         289.5          0.570    152
ss, 125 C  0.172         -1.162       5.58         287.7          0.572    158
tt, -40 C  0.240         -0.993       5.28         313.7          0.600    165
tt, 125 C  0.259         -0.996       4.88         311.1          0.601    165
ff, -40 C  0.276         -0.745       3.43         337.6          0.630    153
ff, 125 C  0.288         -0.757       3.37         334.7          0.628    149
=========  ============  ===========  ===========  =============  =======  =======

The open switches still hang their junctions on the idle tail nodes at pe_cur 0, so boost0
is 0.012 to 0.016 dB lower than without the capacitors (-0.993 against -0.981 dB at typical,
-40 C, in a copy of the pe_cur 0 deck with the former txdrv, and -1.162 against -1.150 dB at
ss, 125 C). A 20u and 10u pair of switches halved that shift but left the N tails at 0.146 V
in the scratch deck. The in-window level of the N tails is only 0.19 to 0.22 V at ss, -40 C
after a boosted low pad, so the margin stays small until the slow corner's windows fall below
one UI. The emphasis current still reaches the pad tens of ps after the window gates open,
because the dummies let go only after a window gate has opened, and until then the switch
and its dummy share the tail current. Narrower dummies hand over sooner but lower the tails
in the steering state and lower boost0. With every dummy at half width, boost3 rose to 7.29
and 7.25 dB at the slow corner and 4.80 and 4.84 dB at the fast corner, but the tails fell to
0.124 V at ss, -40 C and boost0 to -1.209 dB at ss, 125 C (``txdc`` at the slow and fast
corners on the circuits of commit 08c5c4a with the dummies changed, not committed, recorded
at that commit). With only the P dummies at half width, boost3 read 6.31 to 6.33 dB at the
slow corner and 4.00 to 4.02 dB at the fast corner, the tails 0.152 V at ss, -40 C and boost0
-1.198 dB at ss, 125 C (runs of the same kind).
Both were undone, because boost0 got worse and the fast corner stayed below 5 dB. The
handover must come from steering drives that release the dummies as the window gate opens.
Not fixed.

Operating points of the txdc runs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Each of the five ``txdc`` runs spent about 10 s of CPU in its operating point, where direct
Newton iteration failed and dynamic gmin stepping took about 1900 iterations. The start-up
run now writes its last state (pe_cur 3, data low, after the waits, from the start-up pattern
deck since the waits have a deck of their own), and each pe_cur run takes
the transmitter and pad voltages from it as nodesets. The nodes that the emphasis enables set
are left out, because a wrong guess there brought the gmin stepping back at pe_cur 0 and 1,
and so are the channel's 4600 nodes, whose nodesets alone cost ngspice 10 s. The operating
points then take 11 to 62 iterations. The figures of two slow-corner runs with and without the
nodesets (``txdc_hold1`` and ``txdc_ns1``) agree in every digit printed, and the pad and tail
voltages of the pe_cur 1 operating point agree to seven digits. One ``txdc`` point took 130
to 174 s of CPU in the runs of this pass, against 215 to 228 s in the runs before the change,
on a machine shared with other runs, which moves the CPU figures by up to about 30 %. The
20 ps step ceiling of the pe_cur runs is kept and is most of what remains.

After the pre-driver's loads were raised, the start-up run at ss, -40 C stopped on a time
step too small 34 ns after the power-down release, as it had with the 24u trim device. The
start-up run (now its waits deck) carries rshunt = 1e12 ohm, which cured it and moved the settled levels by
less than 0.01 mV at ss, 125 C, where the run had passed without it. The CPU of that run did
not change (43 s against 46 s side by side).

CMFB amplifier with a PMOS input pair
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The NMOS-pair amplifier missed the loop error at ss, 125 C (5.96 mV) and, with bcs passives
at the same point, by far more (13.5 mV). Its balanced level, VDD less one PMOS Vsg, falls
at ss and rises at ff and with VDD, while the trim gate needs more at ss and at 125 C. No
resizing helped enough, because an NMOS in this kit reaches a gm/gds of only 50 to 60 even
at L = 8u, so the gain of an NMOS pair stays near 30 to 50. The best resize (4u/14u pair,
10u/6u load) met the six locked points at -3.67 to +3.84 mV but left about 8 mV at ss with
bcs passives, where the trim device sits in triode and needs 0.85 V.

The amplifier now has a PMOS input pair (64u/2u, eight fingers, n-well on VDD) and an NMOS
mirror load (2u/6u). Its balanced level is one NMOS Vgs, which moves with the trim gate's
need over process, temperature and supply, and the PMOS pair gives gains of 66 to 107 at the
three corners. The bias block's 20 uA PMOS output (Xout_cm) drives the pair's common source
directly and is the tail, so the amplifier keeps five transistors and the NMOS diode and
tail mirror are gone. The sense input stays on the diode side, so the loop keeps its sign.
The pair's gm is two to three times the old one, so the zero resistor was shortened to 64u
(about 16.5 kohm) and the capacitor widened to 85u x 85u (about 10.8 pF), which keeps the
zero near 0.9 MHz. The table gives the ``cmfb_loop`` figures (schematic, small-signal,
steady data, at the three corners and on ``benches/crossed.toml`` at three crossings, on the
circuits of commit 6f40f6b, which records the runs).

==================  ============  =========  ============  ==========
Point               Margin (deg)  Unity MHz  DC gain (dB)  Error (mV)
==================  ============  =========  ============  ==========
tt, -40 C           59.8          6.19       55.5          -0.03
tt, 125 C           70.4          2.52       44.9          -0.75
ss, -40 C           58.4          5.94       58.0          +0.47
ss, 125 C           73.1          2.02       43.1          +0.35
ff, -40 C           62.1          5.86       51.2          -0.49
ff, 125 C           69.5          2.70       42.1          -1.56
ss, bcs, 125 C      83.3          1.34       21.3          +3.44
ff, 1.14 V, 125 C   75.0          2.22       39.2          -0.69
ff, wcs, 125 C      74.2          2.47       42.8          -1.20
==================  ============  =========  ============  ==========

Every run crosses unity once, and above 20 MHz the loop gain stays at -15.4 dB or below.
The common source sits at 1.06 V at ss, -40 C, so the bias source keeps only 84 mV of Vsd
there and passes 15.6 uA in place of 20 uA. The pair's headroom is the limit of this
form: at ss with bcs passives the common source sits at 1.00 V, so at the 0.85 V output the
reference-side device keeps 0.14 V of Vsd, just under its 0.17 V saturation voltage, and
the gain falls to about 19, which sets the 3.44 mV there. Each attempt is recorded in
the attempts on row cmfb_loop_error.

From power-down release with the pads at 0 V (``cmfb_start``, steady data, each corner at
its own temperature, on the circuits of commit 6f40f6b) the common
mode overshoots once to 0.837 V (tt), 0.817 V (ss, 125 C) and 0.801 V (ff, -40 C) and
settles within 1 mV in 1.25, 1.63 and 0.99 us, inside the first 2 us wait. At ss, -40 C
(same bench and commit) the peak is 0.909 V, against 0.837 V in the crossed runs with the
former amplifier, and the common mode settles in 1.49 us. With bcs passives at ss, 125 C it
peaks at 0.796 V and settles in 1.29 us. The larger capacitor slows the slewing of vcmfb. A
70u x 70u capacitor with the same resistor gave 55.5 degrees at ss, -40 C and a start-up peak
of 0.891 V there, but with two more excursions beyond 1 mV, so the larger one was kept.

The ``txdc`` figures hardly move, as the table shows (schematic, 96-bit settled runs at the
slow and typical corners, on the circuits of commit ea92b0f with the former amplifier and of
commit 6f40f6b with this one, recorded at commit 6f40f6b, each value given as former, then
new).

=========  ===============  =============  ===============  =============  ===============
Point      vcm (V)          Swing (mVppd)  boost0 (dB)      boost3 (dB)    Tail Vds (V)
=========  ===============  =============  ===============  =============  ===============
ss, -40 C  0.5729, 0.5699   290.1, 290.2   -0.803, -0.799   5.625, 5.627   0.1615, 0.1612
ss, 125 C  0.5754, 0.5698   288.3, 288.4   -1.142, -1.135   5.561, 5.567   0.1727, 0.1721
tt, -40 C  0.5996, 0.5994   314.2, 314.1   -0.947, -0.947   5.263, 5.264   0.2068, 0.2068
tt, 125 C  0.6011, 0.5988   311.5, 311.5   -0.964, -0.961   4.862, 4.864   0.2289, 0.2286
=========  ===============  =============  ===============  =============  ===============

The fast corner's ``txdc`` and the mismatch samples were not run with the new amplifier.

The amplifier was taken out again after a clean-clone CI run. Its loop crosses unity at 2.0
to 6.2 MHz against 1.4 to 4.4 MHz, and the link model's block runs at the fast corner then
stopped on responses that had not settled: the second aggressor step moved 1.35 % over its
last 8 UI of 48 (see Aggressor tail past 48 UI at the fast corner), and with 96 UI the
falling-edge term of the committed preset moved 1.05 % over its last 8 UI of 96 UI, both
against 1 %. The common-mode loop sets the differential level through the main N tail, so a
faster loop leaves a larger tail in every response. The cell is the NMOS-pair amplifier
again. A PMOS pair with a compensation that keeps the former crossing was not tried. Not
fixed.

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

Four outputs for the split main drives
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Each side now has a P-switch branch and an N-switch branch behind its own input
inverter. The P branch's input inverter has a weak pull-up, so its output falls at once
and rises about 25 ps late, and the N branch's has a weak pull-down, so its output rises
at once and falls late. The driver and pull-down stages after them are balanced and
restore the edges. The P drive has 315 ohm and a 40u pull-down, the N drive 494 ohm and a
16u pull-down, since the N gate is about a quarter of the P gate. The table gives the
``predrv`` bench (schematic, 56 bits, each output on its own main switch and wire). The
delay runs from dp at mid-rail to the P crossing, and the N crossing comes earlier by
the amount in the next column.

=========  ======  ===========  ===========  =======  =======  ========  ========  =====
Point      Low V   P rise/fall  N rise/fall  P cross  N cross  Delay ps  N sooner  I mA
=========  ======  ===========  ===========  =======  =======  ========  ========  =====
ss, -40 C  0.085   70.4 / 23.6  44.8 / 31.8  0.108    1.048    162.2     4.4       5.95
ss, 125 C  0.111   72.1 / 27.8  46.5 / 37.2  0.146    1.040    169.5     9.8       5.74
tt, -40 C  0.084   72.7 / 17.5  41.2 / 22.9  0.086    1.032    121.0     5.5       6.40
tt, 125 C  0.111   74.4 / 21.0  42.5 / 27.4  0.117    1.028    128.6     9.6       6.18
ff, -40 C  0.090   66.3 / 13.8  38.1 / 17.1  0.089    1.008    92.7      5.5       7.39
ff, 125 C  0.120   67.9 / 16.9  39.3 / 21.1  0.125    1.019    101.0     8.5       7.14
=========  ======  ===========  ===========  =======  =======  ========  ========  =====

The block draws 6.2 to 6.4 mA at the typical process and supply, against 10.0 mA for the
shared drives and the 6.0 mA budget. A 277 ohm P load drew 0.5 mA more at typical for a pad
edge only 0.75 ps faster at ss, 125 C on a 100 ohm bench load, so 315 ohm was kept. The
6.0 mA budget is not met.

An extra skew stage delayed the main path
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first cut put a skewed inverter between a shared input inverter and each driver, four
stages in all. It gave a 32 ps pad edge and a 28 mV N tail dip at ss, 125 C on a 100 ohm
bench load, but its pad crossing came 216 ps after dp on that bench, against 172 ps for
the three-stage form, and the emphasis window already opened about 90 ps ahead of the pad
crossing. It was dropped for the three-stage form.

Skew in the driver stage slowed the edges
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Skewing the driver inverter that feeds the pull-down, with one shared input inverter,
kept the old delay but slowed the pull-down's gate, so the pad edge grew to 47 to 48 ps at
the slow corner and the N gates crossed at only 0.79 to 0.91 V, where the N tail still
dipped 51 to 105 mV. The skew moved to the input inverters, whose loads are small.

Load resistors raised for the 6.0 mA budget
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Most of the block's current is static, (VDD less the low level) over the load resistor of the
one P drive and the one N drive that are low. With the split drives the pad edge at the slow
corner came out at 31 to 37 ps in the ``txdc`` bench, well inside 50 ps, so the loads could
be raised. The P loads went from about 315 to 410 ohm (rppd 3.5u x 5.3u) and the N loads
from 494 to 650 ohm (2.5u x 6u). The P drive's slower rise only lowers the P crossing, and
the N crossing falls by about 0.06 V but stays above 0.9 V. The table gives the ``predrv``
bench (schematic, 56 bits, on the circuits of commit 08c5c4a, which records the runs)
against the former loads (the same bench on the circuits of commit 9ab810a).

=========  =====  ============  ===========  =======  =======  ========  =============
Point      Low V  P rise/fall   N rise/fall  P cross  N cross  Delay ps  I mA (before)
=========  =====  ============  ===========  =======  =======  ========  =============
ss, -40 C  0.064  101.9 / 22.5  56.6 / 29.4  0.069    0.990    163.2     4.40 (5.52)
ss, 125 C  0.083  104.6 / 26.6  58.3 / 34.2  0.093    0.981    171.1     4.27 (5.33)
tt, -40 C  0.064  93.7 / 17.3   52.5 / 21.5  0.064    0.955    122.0     5.09 (6.40)
tt, 125 C  0.084  96.4 / 20.8   54.0 / 25.6  0.088    0.951    129.9     4.94 (6.18)
ff, -40 C  0.069  86.0 / 13.7   48.8 / 16.3  0.067    0.916    93.8      5.88 (7.39)
ff, 125 C  0.092  88.4 / 16.9   50.2 / 20.0  0.094    0.930    102.4     5.70 (7.14)
=========  =====  ============  ===========  =======  =======  ========  =============

The delay to the P crossing moved by 1.4 ps at most, so the window alignment against the
replica is kept. Intermediate loads of 350 and 555 ohm drew 5.6 to 5.8 mA at typical and
6.5 to 6.7 mA at the fast corner. The planted fault (the P pull-down cut to 10u) still lifts
the low level to 0.21 and 0.26 V at the slow corner with the new loads (a direct run of the
bench deck on the patched cell).

Through the whole transmitter the new loads slow the pad edge by 1.6 to 3.8 ps. The slower
N rise lowers the N crossing, so the main N tail dips further at the crossing (0.174 V at
ss, -40 C, where it read about 0.20 V before) and gives back part of that charge as
overshoot, which moves boost0 up by 0.02 to 0.05 dB. The table gives the ``txdc`` figures
(schematic, 96-bit settled runs at the three corners, on the circuits of commit 08c5c4a,
which records the runs) with the figures of the former loads in brackets (the runs with the
capacitors above). The typical and fast runs were made before the
start-up run got its shunt (see Operating points of the txdc runs), which moves only the
start-up levels, by less than 0.01 mV. The last column is the smallest main N tail Vds over
the boosted bits of the pe_cur 3 run at -40 C.

=========  =============  ===============  ===========  =============  ===============
Point      Pad edge (ps)  boost0 (dB)      boost3 (dB)  Tail Vds (V)   Main N tail (V)
=========  =============  ===============  ===========  =============  ===============
ss, -40 C  32.8 (31.2)    -0.800 (-0.836)  5.63 (5.64)  0.161 (0.161)  0.174
ss, 125 C  37.0 (36.7)    -1.139 (-1.162)  5.57 (5.58)  0.172 (0.172)  not read
tt, -40 C  30.8 (28.2)    -0.947 (-0.993)  5.26 (5.28)  0.207 (0.240)  0.207
tt, 125 C  35.5 (32.1)    -0.964 (-0.996)  4.86 (4.88)  0.229 (0.259)  not read
ff, -40 C  30.7 (26.9)    -0.716 (-0.745)  3.44 (3.43)  0.242 (0.276)  0.242
ff, 125 C  34.4 (31.0)    -0.733 (-0.757)  3.36 (3.37)  0.256 (0.288)  not read
=========  =============  ===============  ===========  =============  ===============

The lane, duty and model benches were not run with the new loads.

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

Window above one UI at the slow corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

pe_gates opens the next bit's window only once d_l of the previous bit has crossed, so
in a 1010 run a late line window (d_l less d_e) above one UI, plus the late path's extra
delay in pe_gates, holds the next window back. The ``dly`` bench prints this as
blank_ps, the opening delay of the fourth window of its 1010 run less that of an
isolated edge. Before the fix, early code 0 with late code 3 gave a line window of
1.183 UI at the slow corner (0.839 UI fast), and the gate windows of the ``dly`` bench,
with the output stage's switch and neutralising loads, run 0.19 UI longer than that.

A first table of 88, 50, 35 and 27 units kept steps of 0.12 UI and gave a line window of
1.044 UI at the slow corner, but blank_ps for late code 3 was 41.3 ps against 8.5 ps for
code 0, so the boost was still lost after each transition. A line of two starved stages
reached steps of 0.12 UI with 29, 21, 17 and 13 units in a scratch deck, but its code 3
delay was 42 ps shorter in a 1010 run than after an isolated edge and its rising and
falling delays differed by 36 ps, because the slow ramps do not finish within a UI.

The late legs are now 120, 64, 44 and 35 units, set for even steps in 1/I with code 3
just short of the point where blank_ps rises. Most of each stage's delay is fixed, so
the lower codes cannot reach 0.12 UI steps at the slow corner. The figures below are
from the ``dly`` bench (schematic, one run of 13.4 ns a corner), windows with early code 0.

=======  =======================  ==========================  ==========================  =============
Corner   Early codes 0 to 3 (ps)  Line windows, late 0 to 3   Gate windows, late 0 to 3   blank_ps 0, 3
=======  =======================  ==========================  ==========================  =============
slow     330, 348, 368, 388       0.669, 0.756, 0.848, 0.928  0.886, 0.972, 1.064, 1.143  8.0, 11.8
typical  249, 270, 291, 311       0.471, 0.570, 0.675, 0.761  0.623, 0.722, 0.827, 0.911  2.1, 7.7
fast     194, 214, 233, 250       0.340, 0.444, 0.547, 0.624  0.451, 0.555, 0.656, 0.734  1.0, 2.5
=======  =======================  ==========================  ==========================  =============

The window that the link model sees is shorter again, because the emphasis current
reaches the pad well after the window gates open and leaves it before they close. In a
scratch deck of five lane transmitters (serial data through the kit buffer, pads at 200 fF
and 50 ohm to half the supply, one at pe_cur 0 as reference, 16 bits a corner) the width at
half height of the pe_cur 3 pad voltage less the pe_cur 0 one, for early code 0 and late
code 3, was 0.963 UI with the first table and is now 0.826 UI at the slow corner,
0.659 UI at typical and 0.532 UI at the fast corner. The model bench at the slow corner
gives 0.797 UI with the first table and 0.694 UI now (0.405 UI for late code 0). Windows
near one UI at the pad need a faster handover from the steering dummies to the emphasis
switches, not a longer late code. Not fixed.

Main path did not track the window gates
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the scratch deck above, with the former pre-driver, the emphasis current of early code
1.5 reached half height 16.5 ps after the main pad crossing at the slow corner, 0.3 ps
before it at typical and 10.7 ps before it at the fast corner. pe_gates opens in 157 ps at typical against the
old pre-driver's 106 ps, and that gate delay grows by 40 % from typical to slow, while
the replica carried the difference as starved delay, which grows by about 7 %. The
replica now exchanges part of its starved delay for a 2u/4u inverter pair after its
stage, with the leg raised from 20 to 24 units, set against the pre-driver with separate
P and N drives. For early code 1.5 with late code 2 the emphasis now reaches half height
0.1 ps after the main crossing at the slow corner, 0.4 ps after it at typical and 3.8 ps
before it at the fast corner (6.3, 5.3 and -1.5 ps when taken from early code 0 with late
code 3, whose pulse is taller). Rising and falling data edges differ by 28 ps in that
figure at the slow corner, 16 ps at typical and 8 ps at the fast corner. pe_gates itself is as slow as before.

Window alignment at the pads
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``window_align`` bench, held by no row, measures that alignment with the output stage
extracted. One deck holds five transmitters of ``lane.spice``, each fed the same 17 bits (one
isolated rising and one isolated falling edge) through the kit buffer, with pads of 200 fF
and 50 ohm to half the supply. The copy at pe_cur 0 is the reference, and the other four
run pe_cur 3 and late code 3 at early codes 0 to 3. The main crossing is the reference's
pad crossing midway between its settled levels before and after the edge. At pe_cur 3 the
emphasis current equals the main current, so the emphasis is taken to arrive where a
copy's pad voltage less the reference reaches half of the main's settled level.
``align_ps_*`` is that arrival less the main crossing, positive when the emphasis comes
late, and ``gate_open_ps_*`` is the window gates' opening (mean of the P and N gate at
mid-supply) less the same crossing. The ``_mid`` figures take the mean of early codes 1
and 2, between which the replica is meant to match the early line.

The next table gives these figures in ps from ``signoff sim signoff/aalspur.toml
window_align --corner CORNER`` at commit 5eab99c (output stage extracted, every other
block schematic, 17 bits, 203 to 216 CPU seconds a corner), with the same run at typical
with ``--schematic`` in the last line. The gate opening is the mean of both edges, and the
main delay runs from the serial crossing to the main crossing on the rising edge.

==================  =====  =====  =====  =====  =========  ==========
Corner              Rise   Fall   Mean   Worst  Gate open  Main delay
==================  =====  =====  =====  =====  =========  ==========
Typical             14.6   28.0   21.3   28.0   -52.6      503.7
Slow, 125 C         28.3   38.6   33.4   38.6   -60.2      666.7
Fast, -40 C         6.8    9.3    8.1    9.3    -45.8      384.7
Typical, schematic  7.5    4.3    5.9    7.5    -51.4      494.5
==================  =====  =====  =====  =====  =========  ==========

Only the schematic run at typical stays near the scratch figures above. With the drawn
stage the window gates open within 1.4 ps of their schematic place against the main
crossing, but from gate opening to half height the emphasis takes 8.5 ps longer after a
rising edge and 24.7 ps longer after a falling one, so the added delay lies between the
window gates and the pads. Its place in the drawn stage is traced under Emphasis delay in
the drawn stage. With the drawn stage the falling edge arrives later than the rising one at
every corner (2.6 ps at the fast corner, 10.3 and 13.3 ps at the slow corner and typical). At the gates the early
codes step by 16.6 to 26.4 ps, but at the pads the falling edge's step from code 0 to
code 1 reads 41.6 ps at typical and 40.8 ps at the slow corner, against 22.9 and 24.1 ps
at the gates. The cause was not probed.

The pulses of early code 0 peak within 3 % of the main's settled level at typical and
slow, and 6 to 7 % below it at the fast corner. Against each pulse's own peak in place
of the main level (recomputed from the waveforms of the same runs) the mean reads 19.7 ps
at typical, 31.8 ps at the slow corner and 5.0 ps at the fast corner. A rerun of the
typical deck with a 1 ps step ceiling in place of 2 ps moved every timing figure by
0.04 ps or less. Not fixed: the replica and the pre-driver must be aligned again against
the drawn stage at every corner.

Emphasis delay in the drawn stage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The extra delay from window gate opening to half height in the drawn stage comes from the
coupling between the stage's gate drive lines, mostly from two couplings on the N side. It was
traced at typical on the circuits and layout of commit bd29955 with scratch copies of the
stage's extracted netlist (``make layout``), each with one group of extracted capacitors taken
out, run as ``signoff sim CONFIG window_align --corner typical`` with CONFIG a scratch copy of
``signoff/aalspur.toml`` that names the changed netlist. None of these copies was committed.

The next table gives the wiring capacitance on each gate and steering net of the stage. The
extracted figure sums every extracted capacitor on the net, a coupling capacitor counting in
full on both of its nets. The schematic run has only the 4 fF that ``lane.spice`` puts outside
the stage, and the extracted run keeps that 4 fF as well. The last two columns are the
small-signal capacitance at the stage's port at 1 GHz (stage alone, typical, scratch ngspice
deck), the mean of the switch held on and held off with every other port at a fixed level.

=======  ===============  ===============  ===============  ===============
Net      Wiring,          Wiring,          Port,            Port,
         extracted (fF)   schematic (fF)   schematic (fF)   extracted (fF)
=======  ===============  ===============  ===============  ===============
g_pp     37.2             4                174.8            183.9
g_pn     37.5             4                175.4            184.7
g_np     27.8             4                52.5             78.0
g_nn     28.3             4                52.7             78.7
steer_p  28.3             4                135.9            133.9
steer_n  25.5             4                41.1             64.0
gpp      27.6             4                121.6            119.2
gpn      33.8             4                101.9            121.5
gnp      18.4             4                28.9             46.5
gnn      25.1             4                25.4             52.5
=======  ===============  ===============  ===============  ===============

The extracted transistors carry ``pre_layout=0``, which takes the model's own overlap and
fringe estimate out. At the port the P window gates gain 5 %, gpp and steer_p lose 1 to 2 %
and gpn gains 19 %, while the N window gates gain 49 %, steer_n 56 % and the main N gates 61 and
107 %. The drive lines run side by side in Metal2 at a 0.7 um pitch along each switch row
(``P_LINES`` and ``N_LINES`` in the layout script), and every pair of neighbouring lines
couples by 10 to 11 fF. The couplings among the ten drive nets add up to 86 fF.

The next table gives the ``window_align`` figures in ps for each scratch netlist, with the
extracted netlist as built and with the schematic stage (previous section, reproduced on
commit bd29955 as 7.52 and 4.33 ps by the scratch deck described below). The rise, fall and
mean columns are ``align_ps_rise_mid``, ``align_ps_fall_mid`` and ``align_ps_mid``. The gate
opening is the mean of early codes 1 and 2 over both edges, and the main delay is
``main_delay_ps_rise``. A row takes out every capacitor with a terminal on the nets named,
except the two coupling rows, which take out only the capacitors between the nets named. Each
run took 202 to 243 CPU s.

====================================  ==========  =====  =====  =====  =========  ==========
Capacitors taken out                  Count (fF)  Rise   Fall   Mean   Gate open  Main delay
====================================  ==========  =====  =====  =====  =========  ==========
None, as extracted                    0           14.6   28.0   21.3   -52.6      503.7
Window and steering nets              78 (142)    -5.8   -9.6   -7.7   -60.7      502.2
Window gate nets                      59 (110)    -5.8   -9.6   -7.7   -60.7      502.2
N window gate nets                    32 (46)     1.0    -3.7   -1.3   -58.3      502.5
Steering nets                         23 (54)     8.3    24.9   16.6   -54.0      503.7
Couplings among the ten drive nets    22 (86)     6.7    3.3    5.0    -52.0      496.4
g_np to gnn and g_nn to steer_n       2 (20)      9.6    7.3    8.4    -54.1      502.5
Emphasis tail nodes                   81 (1295)   14.2   28.1   21.2   -52.2      502.7
Main tail nodes                       38 (861)    14.9   28.2   21.6   -51.5      502.4
Pad nets                              49 (158)    15.0   29.0   22.0   -50.6      501.2
Schematic stage                       all         7.5    4.3    5.9    -51.4      494.5
====================================  ==========  =====  =====  =====  =========  ==========

The tail nodes of both bridges (including the 473 fF on tail_mp) and the pad nets move the
mean by less than 1 ps. Taking out only the couplings among the drive lines brings every
figure to within 1 ps of the schematic stage and the main delay to within 2 ps. Taking out
only the couplings of g_np to gnn and of g_nn to steer_n (20 fF) takes the falling edge from
28.0 to 7.3 ps and the rising edge from 14.6 to 9.6 ps. Taking out all the wiring of the
window gate nets overshoots, because the main crossing still lies 8 ps later than on the
schematic (from the coupling of gpp to gpn and of gnp to gnn), and without their wiring the
P window gates carry about 28 fF less at the port than on the schematic.

A scratch deck with the reference and early codes 1 and 2, and with the gate and tail nodes
saved, was run on both stages (113 and 121 CPU s). Against the main crossing, g_np reaches
80 % of the supply 21 to 23 ps later on the drawn stage than on the schematic and g_nn 10 to
11 ps later. Their 20 % points come 3.6 to 4.0 ps earlier, and the P window gates end their
fall 3.8 to 5.1 ps earlier. The emphasis switch and its dummy share one tail, and the dummy's
gate stays at the rail until the steering lets it go after the window gate has opened, so the
switch takes most of the current only near the end of its gate's swing. On a falling data
edge, gnn, g_np's neighbour, falls 8 ps before the main crossing, during the top of g_np's rise,
so their coupling acts about twice where the current is handed over. The steering drive
steer_n, which lets the N dummies go once g_np or g_nn is high, also falls more slowly on the
drawn stage. In the 200 ps after the main crossing it falls no lower than 0.69 V after a rising
edge and 0.63 V after a falling one, against 0.26 and 0.24 V on the schematic, so the N dummies
keep part of the current for longer (the N tails sit at 0.29 V). After a rising edge g_nn, its
neighbour, pushes it above the rail as it rises.

One trial gave the N window gates' final drivers 1.5 times their width, the ratio of the
extracted to the schematic port capacitance of g_np and g_nn (xg_np and xg_nn, 4u to 6u on
the closing side and 16u to 24u on the opening side, and the shared xn_en from m=32 to
m=48). It was run in place of the committed pe_gates as ``signoff sim signoff/aalspur.toml
window_align --corner CORNER`` at typical and fast and as ``signoff sim -j 1 --samples 0
signoff/aalspur.toml txdc --corner fast``, and the committed runs were repeated in the same
way. The next table gives the figures, with boost3 on the weaker transition (the falling one
at both points).

=================================  =========  =============
Figure                             Committed  Wider drivers
=================================  =========  =============
align_ps_mid, typical (ps)         21.3       29.8
align_ps_mid, fast (ps)            8.1        13.6
Gate open, typical (ps)            -52.6      -46.0
Gate open, fast (ps)               -45.8      -41.3
boost3, ff, -40 C (dB)             3.435      3.424
boost3, ff, 125 C (dB)             3.371      3.341
boost0, ff, -40 C (dB)             -0.183     -0.184
boost0, ff, 125 C (dB)             -0.193     -0.189
Tail Vds, ff, -40 C (V)            0.2345     0.2345
Tail Vds, ff, 125 C (V)            0.2500     0.2501
=================================  =========  =============

The wider drivers made the emphasis later at both corners. At typical the 20 to 80 % rise of
g_nn stayed at 78 to 79 ps and that of g_np at 87 to 88 ps, while the N gates started 8 to 9 ps
later and the P gates 2.4 to 2.7 ps later, which fits the added load of the wider stacks on
e_true, e_comp, l_true and l_comp. The coupling is not met by drive strength in the last stage
alone, and the change was undone. Not fixed: the drive lines in the layout script are to be
spaced or shielded so that no two neighbours switch against each other at one edge, and the
window alignment is then to be run again at every corner.

Slow release of the steering dummies
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The 8u pull-ups of steer_p took the P dummies off their tails well after the window
gates had opened, so the pad saw a window shorter than the gates'. Widening them to
24u raised boost3 at early 0 and late 3 from 2.84 and 2.48 dB to 3.49 and 3.31 dB at the
fast corner (-40 and 125 C) and from 5.58 and 5.10 dB to 5.69 and 5.51 dB at the slow
corner (``txdc`` bench, schematic, the first attempts on row boost_max, recorded at commit
0c1ce6b). Widening the steer_n pull-downs as well gave 0.3 to 0.5 dB
more at the fast corner but took the N emphasis tails to 0.027 V at the slow corner, and
was undone. Not fixed: the fast corner stays 1.5 dB short of the boost row.

Emphasis tails collapse at a one-bit pulse
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At early 0 and late 3 the gate windows run past one UI at the slow corner, so in a
one-bit pulse the closing window gate of the first edge crosses the opening one of the
second while the dummies are off. The N emphasis tails then fall to 0.059 V at -40 C and
0.144 V at 125 C (``txdc`` bench, schematic) against the 0.15 V of the headroom row, and
to 0.043 and 0.106 V with the faster steer_p release. Not fixed: the crossing of the two
window gates of one bridge must keep a switch on, or the slow-corner gate windows must
stay below one UI.

Window set by the fixed delay of the late line
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The late line has three starved stages and the early line one, so two stages of
switch and inverter delay stay in the window and grow like gate delay, 1.8 times
from the fast to the slow corner. Early, late and replica lines built on the same
four starved stages and loads, with only the leg currents differing, were run in
scratch copies of the ``dly`` deck (schematic, fixed 20 uA bias, early code 0). The
line window at late code 3 was 0.844 UI at ff, -40 C and 0.892 UI at ss, 125 C, so
the process spread fell from 1.49 to 1.06 times. They were not kept (see Steering
from the window itself). Not fixed.

Rising and falling edges through the lines
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A starved stage with its restoring inverter does not invert, so a rising data edge
meets only rising ramps and a falling edge only falling ones, and the P and N
imbalance of every stage adds up. The ``dly`` bench now prints the rise less fall
difference of every line (``dly_*_rf_ps``), of the replica (``rep_rf_ps``), of the
gate windows (``gwin_rf_ps_e0_l*``, window after a rising data edge less the one
after a falling edge) and of the window opening against the main path
(``align_rf_ps_e*``). Each copy of the bench now takes its line references from a
bias block of its own, as in the lane, in place of ideal 20 uA sources. The table
gives these differences in ps (schematic, one run of 13.4 ns a corner, early code 0,
``dly`` bench at the three corners on the circuits of commit 5012b83, which records the
runs).

=======  =======  =======  ======  ======  ==============  ==============  =======
Corner   Replica  Early 0  Late 0  Late 3  Window, late 0  Window, late 3  Opening
=======  =======  =======  ======  ======  ==============  ==============  =======
fast     -6.1     +2.9     +16.4   -5.7    +13.8           -9.3            +11.8
typical  -15.4    +3.8     +26.0   -8.9    +23.7           -12.7           +23.1
slow     -19.6    +7.6     +28.5   -6.7    +20.8           -16.1           +32.2
=======  =======  =======  ======  ======  ==============  ==============  =======

The opening column is the largest. For a rising data edge the window opens up to
32 ps later against the main path than for a falling one, because the replica's rising
output comes early while the early line and pe_gates are slower on a rising edge. A
narrower pull-up in the replica's first gate-delay inverter, which lightens the
restoring inverter ahead of it and slows its own rising output, took the difference
to -15.4 ps at the fast corner and -19.1 ps at the slow corner with 1.5u, but a 2.5u
version stopped the ``txdc`` start-up run at ss, -40 C (see the attempts on
boost_max) and was undone. The windows after a rising and a falling edge also
differ by 9 to 24 ps, set by the late line, whose three stages all ramp the same way
for one data edge. In the four-stage lines above an inverter between stages turned
every second ramp the other way, so each edge met two rising and two falling ramps,
and every line's rise less fall delay fell to 3 ps at ff, -40 C and 5 to 11 ps at ss,
-40 C, but those lines were not kept. Not fixed.

Late line loaded by the steering gates
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The steering gates take their late inputs from the first stage of pe_gates, so d_l
drives about 200 fF through l_a and a pass gate, and the late line draws 588 uA at
the fast corner in the ``dly`` bench (545 uA with ideal 20 uA references) against its
0.5 mA budget. With d_e and d_l each taken through an
equal 6u/12u inverter in pe_gates and the lines' output stages cut to 2u/4u, the
four-stage late line drew 319 to 348 uA at ff, -40 C (scratch ``dly`` runs). Not
fixed, since the buffered pe_gates was not kept.

Ramp on the source side
~~~~~~~~~~~~~~~~~~~~~~~

The node between a starving device and its switch is precharged to the rail and
shares its charge with the ramp when the switch closes, so the starved delay is the
difference of two charges and depends on the supply and thresholds. Swapping the two
devices, so that the starving device drives the ramp, made every line four to five
times slower in scratch runs at ff and ss, -40 C (early code 0 at 1.83 ns and
2.85 ns), also with 10u/5u switches. While one side's switch is open its starving
device keeps drawing on the ramp until its own source node has moved by a threshold,
so the two sides fight through each edge. The swap was undone.

Starved delay follows the threshold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With a fixed 20 uA bias the matched lines track the process at one temperature but
not the temperature. The line window at late code 3 was 0.659 UI at ff, 125 C and
1.381 UI at ss, -40 C, against 0.844 and 0.892 UI above. A starved ramp must reach
about a threshold before the restoring inverter switches, so its delay grows where
thresholds are high, and the bandgap unit, which falls with the sheet resistance at
the slow corner, adds to this in the lane. A reference taken from the gate-source
voltage of a 10u/1u NMOS in moderate inversion over 12.5 kohm of rppd gave 19.5 to
29.4 uA over the corners, highest at -40 C, and late code 3 then gave 0.646 UI at
ff, -40 C and 0.955 UI at ss, -40 C (scratch ``dly`` runs with that reference in the
bias block). The current rises at cold as the stage delay does, but hardly moves with
the process, because the higher threshold at the slow process only offsets the higher
resistor there. Not fixed: a window held to the UI over the process needs a replica
line locked to the clock period.

Steering from the window itself
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Where a window runs past one UI the next data edge closes the old window before any
steering input moves, so the tails lose their path. Steering drives taken from the
window itself (d_e against d_l, one stage ahead of the window gates), released only
once a window gate of the other side had opened, with window gates that open through
wide series devices and close through narrow parallel ones, were run with the matched
lines in the ``txdc`` bench. boost3 rose to 4.58 and 4.65 dB at the fast corner, but
fell to 3.51 and 3.80 dB at the slow corner, the N emphasis tails still reached
0.06 V at the one-bit pulses there, and pe_gates drew 4.7 to 5.9 mA against 3.78 mA.
At ss, -40 C the window was 0.95 UI, where the gap between two windows of a one-bit
pulse is too short for the steering to turn the N dummies on, and the emphasis
current opened 0.15 to 0.3 UI after the main crossing. The four stages also put the
pad 1.2 ns behind the serial data at ss, -40 C, past the end of the ``txdc`` pe_cur 0
run. The attempt was not kept (see the attempts on boost_max). Not fixed.

Line bias locked to the clock period
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A block of its own, ``window_lock``, sets the bias of the early and late lines from
the 625 MHz clock. A divide-by-two gives 312.5 MHz, which drives replica lines at
early code 0 and late code 3, each loaded by a copy of the first stage of pe_gates
with the steering gates behind it. An XNOR of the two replica outputs is low for one
window after every clock edge, so its mean, filtered over 4 ns, is the window over
4 UI. A five-transistor amplifier with 30 kohm source resistors compares that level
with a resistor divider of the supply and integrates the difference on the gates of
the PMOS outputs, which feed the replica lines and both main lines alike. A 3 uA
floor, mirrored from a 20 uA output of the bias block, keeps every line moving while
the hold node is parked at the supply in power-down. A switched-capacitor reference
was not chosen, because a current in proportion to C x V x f would still leave the
switch and inverter delay of each stage, most of the window, to follow the
threshold. The loop measures the window itself.

In a scratch sweep of the present lines on ideal bench currents (not committed, recorded
at commit e8041be), a window of 0.9 UI at early 0 and late 3 took about 6 uA at
ff, 125 C, 12 uA at typical and 28 uA at ss, -40 C, and at 5 uA the window at
ss, -40 C was 1.8 to 2.1 UI. A comparison on
the 625 MHz clock, whose half period is 2 UI, would fold back there, so the replica
lines run on the divided clock, and the floor is set between the two ends.

The following failures were met in the ``window_lock`` bench and fixed in the cell.

- An XNOR fed by one inverter and an inverter pair on each line read the window
  about 30 ps long at typical. Each pulse ends through two series PMOS whose middle
  node the pulse has discharged, so the XNOR's rising edge came late, and one edge
  of each pulse passed one stage more than the other. A split into true and
  complement through an inverter pair and a pass gate with an inverter, as in
  pe_gates, and 8u in place of 4u pull-ups read 6 ps short (scratch runs with the
  hold node driven from the bench).
- Without source resistors and with a 1 pF plate, the amplifier slewed past the lock
  while the replica lines' references still lagged, and the bias overshot from the
  4.7 uA floor to 34 uA at typical before it turned back (scratch run, 140 ns).
- At ss, -40 C the loop stopped at 28 uA with vctl at the amplifier's lowest output
  (0.45 V), because 20u/0.5u outputs behind 5 kohm needed 0.69 V of gate drive
  there (``window_lock`` at ss, -40 C on that cut, not committed). 40u/0.5u outputs
  without resistors, and a 4:1 divider on the filtered XNOR that takes the amplifier's
  common mode down by a fifth, reached 38 uA at 0.62 V (the same bench on the next cut).
- The amplifier's offset at the lock point, with the detector, put the main window
  at 0.820 UI at typical against a detector target of 0.885 UI (the same cut at
  typical). The divider was set for 0.9 UI at typical from that run.
- At ff, 125 C a 4 uA floor, which read 5.5 uA there through the short floor
  mirror's drain voltage, plus the 2.6 uA that the loop still gave with vctl at the
  top of the amplifier's range (1.08 V), held the window at 0.797 UI (an earlier cut
  at ff, 125 C, not committed). The floor is now
  3 uA through 2u/2u devices, and the amplifier's loads are 8u/1u.

The table gives the line window at early 0 and late 3, as the mean of an isolated
rising and falling data edge, with the lock and with the bias block's 20 uA in the
same deck, and the lock's state before the data. Settling is the last exit of the
main early line's bias from a band of 1 % round its final value, from the end of
power-down. The supply column is the lock's own current, without the bias that it
delivers to the main lines. Every figure is from the ``window_lock`` bench (schematic,
one transient of 530 ns a point, on the block of commit e8041be, which records the runs, as
listed in the attempts on row boost_max).

=================  =========  ============  ==================  ===================  ========  ======
Point              Bias (uA)  Late 3, lock  Late 3, bias block  Late 2, 1, 0, lock   Settling  Supply
=================  =========  ============  ==================  ===================  ========  ======
typical, 27 C      11.9       0.925 UI      0.769 UI            0.803, 0.646, 0.473  275 ns    514 uA
ff, -40 C          7.1        0.917 UI      0.599 UI            0.778, 0.594, 0.347  307 ns    526 uA
ff, 125 C          6.0        0.883 UI      0.585 UI            0.745, 0.582, 0.375  178 ns    577 uA
ss, -40 C          26.5       0.932 UI      1.073 UI            0.841, 0.735, 0.644  240 ns    557 uA
ss, 125 C          20.0       0.949 UI      0.981 UI            0.869, 0.778, 0.692  225 ns    543 uA
ff, 1.14 V, 125 C  7.3        0.912 UI      0.653 UI            0.785, 0.629, 0.445  191 ns    515 uA
=================  =========  ============  ==================  ===================  ========  ======

The window at late 3 stays within 0.88 to 0.95 UI over the six points, against
0.59 to 1.07 UI on the bias block, so the lock holds the temperature as well as the
process, because the replica lines are the same cells on the same bias. The lower
codes divide the same bias through their legs and keep their own spread. What is left
comes from two parts that partly cancel. The detector's reading at the lock point
moves from 0.82 UI to 0.93 UI, largest where vctl sits low in the amplifier's
range and smallest where it sits near the top (1.10 V at ff, 125 C), and the main
window reads 0.00 to 0.08 UI above the detector. The block draws 0.51 to 0.58 mA of
its own, more than the late line's 0.5 mA budget, and the bench does not break that
down. It is not in txdrv, the lane or the ``txdc`` bench, so the boost row is not
moved by it. Not fixed.

Window gates held closed at pe_cur 0
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The window gates switched at every setting, so at pe_cur 0 each window tied the floating
emphasis tail nodes to the pads (see Emphasis tails charged through the window at pe_cur 0).
pe_gates now takes pe1 and pe0 and, while both are low, holds g_pp and g_pn high and g_np
and g_nn low, so the dummies keep the tails through steer_p and steer_n. The enable breaks
the opening stack of each gate at its rail end. g_pp and g_pn never open together, so their
pull-down stacks share one NMOS rail device, and g_np and g_nn share one PMOS in their
pull-up stacks. A 1u PMOS on each P-switch gate and a 0.5u NMOS on each N-switch gate hold
the closed level.

Rail devices of 48u in each stack delayed the window opening by 6.2 ps at typical, and
shared devices of 192u and 256u by 1.6 ps (scratch ``dly`` decks). The kept sizes are 384u
(NMOS) and 512u (PMOS). The ``dly`` bench at pe_cur 3 (schematic, seven copies, runs
``dly_before_typical`` and ``dly_after2_typical``, and at the slow corner a scratch deck
with the previous pe_gates against ``dly_after2_slow``) gives these moves.

=================================  =================  =================
Figure                             tt, 27 C           ss, 125 C
=================================  =================  =================
Opening delay, every early code    +0.80 ps           +1.11 ps
Closing delay, late codes 0 to 3   +0.08 to +0.16 ps  +0.13 to +0.21 ps
Gate window, early code 0          -0.64 to -0.72 ps  -0.89 to -0.97 ps
Opening alignment, rise less fall  0.03 ps or less    0.02 ps or less
P-gate opening edge, 20 to 80 %    +0.98 ps           +1.37 ps
N-gate opening edge, 20 to 80 %    +1.28 ps           +1.82 ps
Closing edges, 20 to 80 %          +0.21 to +0.24 ps  +0.33 to +0.35 ps
=================================  =================  =================

The P-gate opening edge falls and the N-gate opening edge rises. The line delays, the
replica and the 1010 blanking moved by less than 0.2 ps. boost0 rose by 0.31 to 0.69 dB over
the corners (see the attempts on boost_off).

In the first cut the two shared nodes floated at pe_cur 0. Each stack still turned on at its
window and shared charge with them, so the first window at pe_cur 0 pulled g_pp down to
0.63 V and g_nn up to 0.83 V (scratch ``dly`` deck at typical, one copy at pe_cur 0). A 2u
PMOS now ties the P-gate node to VDD and a 1u NMOS the N-gate node to ground while the
enable is low, so the stacks cannot conduct. The held gates then move by 37 mV or less over
the 1010 run, and the gate-window measures of that copy find no crossing. The floating nodes
also stopped the pe_cur 0 operating point of the ``txdc`` bench at ss, -40 C on a time step
too small (a first cut, not committed, recorded at commit 6434fb7), because the bench guides
every setting with the node
levels of pe_cur 3. With the ties every ``txdc`` run converges.

Link-model gate runs at pe_cur 0
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The block runs that feed the link model (``model`` and ``lane`` benches) take the window gate
delays of every code from a deck with pe_cur 0, and read a gate window from the pe_cur 0 step
run as from every other. The window gates no longer switch at pe_cur 0, so neither run finds
its gate crossings. The delay deck now runs at pe_cur 3, and the pe_cur 0 step run reads no
window and fails if either gate crosses the mid-level.

Early code steps at every corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The early codes are meant to lie 20 +- 5 ps apart at every corner. The ``model`` bench
prints the largest and the smallest step between neighbouring codes (``early_step_max_ps``
and ``early_step_min_ps``) from its own gate-delay run, in which each code's delay is the
mean over a rising and a falling data edge. A code that delays less than the one before
reads a negative step. Rows ``early_step_max`` and ``early_step_min`` of the project's
configuration hold the two figures at every corner. The table gives the figures of
``signoff sim signoff/aalspur.toml model --corner CORNER`` at commit 5a280f2 (schematic
block runs, serial input crossing to the window-opening gate edge).

=========  ==================================  ============  =============
Corner     Early codes 0 to 3 (ps)             Largest step  Smallest step
=========  ==================================  ============  =============
Typical    413.95, 434.27, 455.50, 475.61      21.23 ps      20.11 ps
Slow       565.89, 586.57, 609.26, 631.56      22.68 ps      20.69 ps
Fast       308.91, 326.63, 344.44, 361.02      17.81 ps      16.58 ps
=========  ==================================  ============  =============

The planted early-leg fault (``tests/faults/bias_early_leg.patch``) cuts the early line's
bias leg from five units to two. The same bench at typical on a patched copy of that
commit moves the early codes to 478.00, 517.70, 554.49 and 587.74 ps, every step grows to
33.3 to 39.7 ps, and row ``early_step_max`` fails at 39.7 ps against 25 ps.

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
are above tail_mp less the P threshold (about 0.48 V), so both main tails store charge:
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

Swing read before the line settled
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first txdc read the swing at bit 31 of a 32-bit run, where the pad was still
several percent above its settled level. Every level is now read at bit 96 of a run,
and the bench stops when the level moves by 1 % or more over the run's last 8 UI. The
txdc figures in these notes are schematic runs of 228 bits after the waits and 114 or
130 bits a pe_cur setting (108 or 124 bits since the cut of txdc run time, chapter 14). At the slow corner with the 2.65 mA main current the settled swing is 254.6 mVppd at
-40 C and 252.9 mVppd at 125 C, with 0.28 % of movement, below the 260 mVppd limit.
With the main tails at 3 mA and the split P and N gate drives the same runs give
289.5 and 287.6 mVppd.

Last bit of a run moved by the next edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first settled runs at the slow corner moved by 1.0 to 1.3 % and stopped the bench.
The window gates switch ahead of the main edge and kick the pads through the
feedthrough capacitors, which moved the last bit before the edge by 1.3 mV of
differential and 6 mV of common mode at ss, -40 C and pe_cur 0, while the eight bits
before it moved by 0.3 %. Runs are now 98 bits long and are read at bit 96.

Boost of an ideal driver
~~~~~~~~~~~~~~~~~~~~~~~~
An ideal 3 mA current-mode driver with 50 ps edges (20 to 80 %) into the 100 ohm
back-termination, the pads and the 24-inch channel (the ideal-driver case of the pad
tests, 130 bits) reads -0.64 dB of boost on both
edges, with 30 % of edge overshoot, and settles at 314.6 mVppd against 313.7 mVppd at
DC. The first UI sees the line's characteristic impedance, while the settled level also
holds the line's 9.6 ohm of DC resistance and the slow part of its skin loss. The
channel alone therefore puts boost0 about 0.6 dB below zero.

Tail collapse on single bits
~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the tail headroom read over the whole of every boosted bit, single bits
included, the N emphasis tails fall to 0.034 V at ss, -40 C and pe_cur 3, at the edge
that ends a single bit (0.095 V at 125 C). The main N tail reaches 0.125 V at the
crossing of that edge and 0.130 V at edges after longer runs. The runs of 8 and 32
bits of the first bench had no single bit. Not fixed.

Short emphasis window at the fast corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
On the centre-half statistic boost3 is 4.48 dB at ff, -40 C and 4.03 dB at ff, 125 C,
below the 5 dB limit. With the preset of early code 1 and late code 2 the boosted level
at ff, -40 C holds for only about 0.55 UI after the pad crossing and then falls to the
steady level, so half of the centre half is unboosted. At ss, -40 C it holds for about
0.75 UI and boost3 is 6.44 dB. The peak statistic of the first bench read the boosted
part alone and hid this. Not fixed.

Step ceilings of the txdc runs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The emphasis runs keep a 20 ps ceiling. At 100 ps boost3 read up to 0.27 dB lower at
typical, and 200 ps with trtol = 1 moved the edge by 3 ps and cost more at pe_cur 3.
The waits ran at a 4 ns ceiling, which moved the settled levels by less than
0.02 mV against 1 ns and cut the start-up run from 112 s to 46 s of CPU. They now run in
a deck of their own at a 20 ns ceiling, and the start-up pattern keeps 4 ns (see txdc run
time, chapter 14). One txdc run
then took 230 to 290 s of CPU, and 130 to 220 s once the pe_cur runs started from the
start-up run's state (see Operating points of the txdc runs, under the output stage).

9. Logic
========

Every figure here comes from the logic bench (``signoff sim signoff/aalspur.toml
logic``), which runs the RTL on Icarus 13 under cocotb around the Python detector
model. No transistor run is involved.

Reserved words and package order
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first cut named the checker instance ``checker`` and its match counter
``matches``, both SystemVerilog keywords, and Icarus and slang rejected them.
Icarus also needs each package compiled before the modules that import it,
which slang does not, so the source list puts the ``*_pkg.sv`` files first.

Balance exactly on a code
~~~~~~~~~~~~~~~~~~~~~~~~~
At 50 % duty on the plan's table the balance falls exactly on code 13. The
straight decision there was taken on the filter's residual from the code
before (about 0.7 % of the step after five time constants), and the RTL found
12 where the settled model's tie rule gives 13. The kept code stayed within
one step. The bench now accepts any flip code that a threshold moved by the
largest residual after the settle wait can give (3.3 mV on the plan's table
after the first wait of 59 cycles, 0.14 mV after the present 96).

Pass repeated on a near tie
~~~~~~~~~~~~~~~~~~~~~~~~~~~
When a flip code settles within the filter's residual of the comparator's
threshold, the search can decide that code below and the check at the end of
the pass decide it above. The sequencer took such a pass as unbracketed and
repeated the same search until the DUTY time-out, which the duty bench met in
a mismatch sample at typical. The search decides every non-zero result code
below and its upper neighbour above, so the check's disagreement still
brackets the balance at that code, and the pass is now kept. At code 0, which
the search never decides, a check above still means no bracket. The tie cases
put the threshold exactly on a code that the search reaches from below and
checks from above (14 on the plan's table in either pass, 22 on the uneven
one). All three timed out before the change and pass after it.

Settle wait shorter than five time constants
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The default wait of 59 word-clock cycles (755 ns) was set for a 150 ns filter,
but the duty bench measured 184 ns at typical and 228 ns at the slow corner.
The default is now 96 cycles (1.23 us, 5.4 time constants at slow). A decision
then takes 101 cycles and a straight and swapped pair 1212, so the DUTY limit
went from 1600 to 2500 cycles to keep room for two pairs.

Checker counters read on a frozen stream
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first checker cases stopped driving rx_word before the counters were
read, so the checker saw its last word repeated, lost lock and counted 14 to
17 errors on a clean PRBS. The stream now runs on while the registers are
read.

Data after power-down
~~~~~~~~~~~~~~~~~~~~~
The first power-down case sampled d one cycle after the register write and
found data, because the control register, the sequencer, the word register
and the gearbox each add a cycle. The case now waits four ck_word cycles
before it requires d to be zero.

Writes lost behind the reset synchronisers
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The flow's constraints take rst_n as asynchronous, so each clock domain now
releases its reset through a two-flop synchroniser of its own. The checker
cases then failed (7 of 44), because the bench wrote the control register on
the first ck_word edge after rst_n rose, while the register block was still
held. The bench now waits three ck_word cycles after the release before its
first write, and the datasheet gives the same rule under the bring-up
sequence.

Routed logic
~~~~~~~~~~~~
The flow (``flow/run.sh``) routed the logic clean on its first run, with the
tracks on the cells' grid and the lighter global-routing adjustment. On one
core its steps take 1,347 s, of which detailed routing is 1,107 s (run on
cf42e5b by ``signoff sim signoff/aalspur.toml flow``). On four cores
(``make flow``) they took 500 s and wrote the same routed database, byte for
byte by the flow's own checksum.

10. Link model
==============

Margins with an ideal driver
~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Before the transistor responses were available, the model was fed with far-end steps
of an ideal current source through the 24-inch ladder in ngspice: 3 mA differential
into the 100 ohm back-termination with a linear ramp that gives a 41 ps 20 to 80 % pad
edge, 200 fF pads, the 300 fF receiver and both aggressor drivers at 300 mVppd into
their lines. The emphasis step was half the main step (a = 1) with a one-UI window and
no duty distortion. The model then gives a worst-case eye of 18.5 mV and 11.5 mV at
1e-12, so margin_mv is -2.9 mV and margin_ui -0.064 UI, against 5 mV and 0.1 UI. Each
aggressor takes 17.3 mV at its worst phase, and without them the eye at 1e-12 is
46.1 mV. The link budget expected 26.5 mV at 1e-12 with 50 ps edges. Only a small part
of the difference is the ladder's own dispersion (see the channel section). Corrected
in frequency to a distributed line whose conductor loss is refitted to 14.0 dB, the
victim step gives 13.7 mV at 1e-12, margin_mv -2.3 mV and margin_ui -0.032 UI. That
correction is approximate, because it takes the ratio of the two SDD21 between 50 ohm
ports and leaves the pads and the aggressor steps as they are.

In the same model a window of 1.1 UI gives 15.7 mV at 1e-12 and a margin_mv of
+1.5 mV, and a = 1.2 would give 32.7 mV (margin_mv 17.9 mV, margin_ui 0.18 UI) but needs
more emphasis current than the 3 mA of the emphasis bridge. These figures are model
estimates from step responses of a linear channel, with no bits simulated. A PRBS7 run
of 260 bits through the same ideal driver, channel and aggressors in ngspice matched the
model's waveform of that sequence within 0.08 mV and its eye height within 0.01 mV.
Not fixed.

Ideal-driver bound at each corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``model`` bench prints the bound that an ideal current-mode driver sets at its own
corner beside the design's margins. It runs an ideal 3 mA current ramp of 85 ps (0 to
100 %) into the back-termination, the pads and the 24-inch channel with the aggressors
quiet, scales that far-end step to the corner's own main step M and takes the corner's own
aggressor steps. The emphasis step is a/2 times that main step, with the window opening at
the main edge and closing one UI later, so the driver is a two-tap FIR.
The ratio is read from the corner's own steps at the preset's pe_cur as a = 2 E(inf) /
M(inf), because M carries the main current from -I to +I and E the window current from 0
to +aI (``a_ratio``). The bound is printed at that a (``margin_ideal_mv``,
``margin_ideal_ui``) and at a = 1 (``margin_ideal_a1_mv``, ``margin_ideal_a1_ui``), and
``ideal_gap_mv`` is the bound at the design's own a less ``margin_mv``, the design's loss.

The table gives the figures of ``signoff sim signoff/aalspur.toml model --corner CORNER``
at commit 5a280f2 (schematic block runs, model estimates, no bits simulated). A margin_ui
of -0.15 UI means that the eye never reaches 10 mV.

=========  ======  =========  =============  ==================  ==================  ========
Corner     a       M(inf)     margin_mv      Bound, own a (UI)   Bound, a = 1 (UI)   Loss
=========  ======  =========  =============  ==================  ==================  ========
Typical    1.120   282.2 mV   -37.3 mV       +10.4 mV, +0.125    -1.9 mV, -0.040     47.7 mV
Slow       1.093   261.7 mV   -34.4 mV       +3.4 mV, +0.054     -5.3 mV, -0.150     37.7 mV
Fast       1.075   305.7 mV   -55.9 mV       +10.1 mV, +0.117    +2.0 mV, +0.028     65.9 mV
=========  ======  =========  =============  ==================  ==================  ========

At the slow corner the ideal driver at the corner's own main step misses both model rows,
at a = 1 and at the design's own a of 1.09 (+3.4 mV and +0.054 UI against 5 mV and
0.1 UI). The design's own a lies above the specified 3 mA over 3 mA at every corner.

The ideal run takes a 2 ps time step, which costs 85 to 105 CPU seconds a corner. At the
25 ps step of the block runs the ideal far-end step lies up to 4.2 mV from a 1 ps run, and
the bound at a = 1 reads about 2 mV high. The transistor block runs were checked for the
same error at the slow corner (see Time step of the block runs). At the 3 mA driver's own
level and with aggressor steps taken behind the ideal driver, the same deck gives
margin_mv -2.71 mV and margin_ui -0.060 UI at a = 1, against -2.9 mV and -0.064 UI above,
and +18.0 mV and 0.184 UI at a = 1.2 (tests/test_model.py).

Time step of the block runs
~~~~~~~~~~~~~~~~~~~~~~~~~~~
The step, aggressor, edge-term and serialiser runs behind the model take a 25 ps time-step
ceiling (``STEP`` in ``benches/linkruns.py``). The gate-delay run takes 10 ps and the
ideal run 2 ps, and neither was changed here. The ``model`` bench was run at the slow
corner at commit bde9257 as committed (``AALSPUR_WORKERS=2 signoff sim
signoff/aalspur.toml model --corner slow``), and once more with that ceiling set to 5 ps
by a local edit that was not committed and that also wrote the CPU time of each part. Both
runs hold the extracted output stage and the schematic of every other block, and their
figures are model estimates with no bits simulated.

A 2 ps ceiling was not run in full. The pe_cur 0 step deck of the first run, rerun alone
with ``ngspice -b``, took 354 CPU seconds at 2 ps against 51 s at 25 ps, so the block runs
would have taken about an hour of CPU. In that deck the far-end main step at 5 ps lies
within 0.22 mV of the 2 ps one. At 25 ps it lies up to 3.9 mV off on its rising edge and
crosses half its level 10 ps early, while the settled level agrees within 0.01 mV. The
other decks were not rerun at 2 ps.

The next table compares the figures that the bench printed in the two runs.

==========================  ==========  ==========  ==========
Figure                      25 ps       5 ps        Change
==========================  ==========  ==========  ==========
margin_mv                   -38.650     -38.977     -0.327
margin_ui                   -0.1500     -0.1500     0
eye_height_mv               -24.456     -24.818     -0.362
main_cursor_mv              73.162      73.209      +0.047
best_phase_ui               0.7656      0.7266      -0.0390
aggressor1_eye_loss_mv      16.730      17.204      +0.474
aggressor2_eye_loss_mv      16.748      17.223      +0.475
aggressor1_phase_ui         0.0430      0.1055      +0.0625
a_ratio                     1.0207      1.0166      -0.0041
margin_ideal_mv             -3.366      -4.699      -1.333
margin_ideal_ui             -0.0903     -0.1500     -0.0597
margin_ideal_a1_mv          -5.291      -6.240      -0.949
ideal_gap_mv                35.284      34.278      -1.006
main_step_mv_24             261.74      261.74      0
emphasis_step_mv_24_pe3     133.58      133.04      -0.54
aggressor1_peak_mv_24       -8.30       -8.53       -0.23
window_e0_l3_ui             0.7979      0.8016      +0.0037
cpu_s                       729.2       2072.4      +1343.2
==========================  ==========  ==========  ==========

Aggressor 2 moved as aggressor 1 did, and every window moved by the same 0.0036 to 0.0037
UI, because the window offset grew by 1.46 ps. The entries of the serial timing table moved
by up to 0.53 ps. The early delays, the early code steps and the DCC code did not change.

The design's margin_ui reads -0.150 UI both ways because its eye never reaches 10 mV, so it
shows no change in time. Its margin_mv moves by 0.33 mV, the net of larger moves that
partly cancel. Each response of the 5 ps run, put alone into the 25 ps set and passed
through the model again from the saved responses, moves margin_mv as follows: main step
+0.71 mV, aggressor steps -0.95 mV, edge terms -0.62 mV, emphasis step -0.35 mV, late
delays +0.35 mV and serial timing +0.05 mV. The bound moves by 1.33 mV, 0.95 mV of it from
the aggressor steps (up to 1.38 mV apart along the step) and the rest from a. Its
margin_ui falls from -0.090 UI to -0.150 UI, where its eye no longer reaches 10 mV.

The bound therefore moves by more than 1 mV and 0.01 UI, and the best phase and the
aggressors' worst phases by 0.04 to 0.06 UI. The 25 ps ceiling stays as committed. At 5 ps
the serialiser run took 564 CPU seconds and the seven channel runs 1265 s, so the ceiling
adds about 1340 CPU seconds at the slow corner to the ``model`` bench, and about as much
to the ``lane`` bench, which repeats the same block runs. The unchanged ideal deck took
96.4 s in one run and 108.0 s in the other, so these CPU times carry about 12 % of machine
load. Not fixed.

Edges that do not add
~~~~~~~~~~~~~~~~~~~~~
The model first built every waveform from one rising step S, with a falling edge taken
as -S and each edge independent of its neighbours. At the slow corner that read the
lane's eye 39 % high (see Model against the lane at the slow corner, in the next
chapter). Three terms of the committed preset are now measured and added to S:

============  =================================================================  ==========================
Term          Added to the waveform                                              Slow corner, 3/0/3 (peak)
============  =================================================================  ==========================
D             falling step less rising step, subtracted at every falling edge    -3.9 mV
C1            response of a lone one (010) less its two edges                     +16.6 mV
C0            response of a lone zero (101) less its two edges                    -3.8 mV
============  =================================================================  ==========================

The peaks in the table come from the ``model`` bench at the slow corner (schematic,
no bits simulated). C1 and C0 are added from the lone bit's leading edge. Each term
depends on three neighbouring bits only, so the worst one and the worst zero at each
sampling phase are found exactly by one pass over the bits that keeps the best sum
for each pair of adjacent bits. Without terms that pass gives the same eye as the
peak-distortion sum. The terms are measured for the committed preset only, and the
preset choice of ``make presets`` still takes S alone. At the slow corner the terms
cost margin_mv 6.2 mV at late code 3, 2.3 mV at late code 2 and 1.4 mV at late
code 1 (early 0), and the order of the three presets does not change. Not fixed.

Edges off the even and odd grid
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The model placed every odd bit e after its slot and every even bit on it, with e from
the duty run. The lane's serial edges follow the data as well as the clock (see
Serialiser timing from a block run, in the next chapter), so the model now takes a
table of edge offsets from the serialiser run. An edge that starts bit k is placed at
kT plus the table's entry for the parity of k, bit k-2 and bit k (bit k-1 is the
complement of bit k). With edge timing the sampled value depends on four neighbouring
bits, so the pass that finds the worst one and the worst zero keeps the best sum for
each three adjacent bits. With e alone the table holds 0 for even and e for odd bits,
and the model gives the eye that it gave before. The model's known-answer tests check
the pass against every pattern of ten bits around the sampled one.

11. Block runs of the link model
================================

The figures in this section come from the ``linkruns`` bench at the typical corner
(schematic, no extraction), one rising data edge over 101 UI a run.

Emphasis window shorter than its gate crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The emphasis step E was first telescoped over the window between the gate crossings at
VDD/2, 383 ps with early code 1 and late code 2. The sum did not settle. It carried a
ripple of the window's period, about 8 mV peak to peak at pe_cur 3 on the 24-inch
channel, and its level came out 36 % below the level that the pulse areas give,
which is what a sum over the wrong window does. A second pe_cur 3 run with late code 0
now sizes the window. Each pulse holds E(inf) times its own window, so the two pulse
areas give E(inf) and the offset of the current's window from the gate crossings,
-137 ps on the 24-inch channel and -144 ps on the 8-inch channel. The offset is added
to every late delay. E taken from the late code 2 run then predicts the late code 0
pulse within 0.28 mV rms and 0.7 mV at worst. The cause was not probed. The steering
pair, which takes the tails back from the late line one stage ahead of the window
gates and lets them go only after a window gate has opened, is the likely one. The
window of the emphasis current is therefore 0.64 UI with codes 1 and 2 at typical,
not the 0.96 UI of its gates. After the late line's legs were resized the offset on
the 24-inch channel is -142 ps at typical, -199 ps at the slow corner and -98 ps at
the fast corner (``make presets`` on the netlists of 01:23).

Opening and closing edges differ
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Over the effective window the sum still carries a ripple of the window's period,
because the current's opening and closing edges differ in shape and the model has one
E for both. On the 8-inch channel it is 13 mV peak to peak at pe_cur 3. From four UI
after E reaches half its level, E is averaged over one window, which removes the
ripple and keeps the slow tail. The first four UI keep the plain sum, so a preset
whose window differs from that of the extraction run carries an error of that order
near its main cursor. Not fixed.

Steady level moved by the emphasis setting
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
pe_cur 3 moves the settled far-end level by -0.04 to -0.05 mV, and the sum adds that
level once a window. On the 8-inch channel E fell by about 4 mV from 40 UI to the end
and failed its settling check (2.0 % over the last 8 UI). The settled level of each
pulse is now removed from its half-peak point on before the sum.

Duty run of the whole lane
~~~~~~~~~~~~~~~~~~~~~~~~~~
The first duty run drove the whole lane with constant words. The serial node did not
toggle for the first 9 ns, while the dividers left their DC point, and the run cost
234 s of CPU for 24 ns. The deck now copies the clock path, the last stage with its
inputs held at 1 and 0, the transmitter and the duty detector from the lane's top
level with their wire loads. The alternate widths settle with a time constant of about
3 ns, so they are taken from 10 to 14 ns. A 10 ps time step moved the figure by about
1 ps against a 5 ps step, so the run keeps 5 ps.

Model margins at the slow corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The ``model`` bench at the slow corner, with the preset that ``make presets`` chose
(pe_cur 3, early 0, late 3), gives an eye of -5.7 mV at 1e-12, margin_mv -19.7 mV
and margin_ui -0.15 UI, against 5 mV and 0.1 UI. These are model estimates from
schematic block runs with no bits simulated. Three causes stand out, each worked
through the same model with the slow corner's responses changed by hand:

- The duty run at DCC code 9, the lane's code, leaves a high-time error of 36.8 ps,
  so alternate bits differ by 74 ps. With 6 ps, the most that the duty row allows,
  the eye is 5.8 mV.
- The longest window of the emphasis current is 0.79 UI. If the current followed
  its gates (windows 199 ps longer), the best preset (early 0, late 2, 1.16 UI)
  would give 28.7 mV with a 6 ps duty error, margin_mv 14.8 mV and margin_ui
  0.16 UI.
- With a 6 ps duty error and the present windows, an emphasis step scaled up by
  20 % would give 23.8 mV, margin_mv 8.4 mV and margin_ui 0.098 UI.

Each aggressor takes 16.7 mV at its worst phase. Not fixed.

Short windows in the window calibration
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The planted early-leg fault (``tests/faults/bias_early_leg.patch``) delays the early
line by 68 to 130 ps at the slow corner, and the gate closing moves by 4 ps at most.
The calibration window with early code 1 and late code 0 then shrinks to 0.30 UI.
The pulse area stops growing in proportion to the window there, so the calibration
moved the closing offset from -199 ps to -126 ps and read E(inf) at pe_cur 3 as
103 mV against 156 mV. The model row still fails with the fault (margin_mv -41.6 mV
against -19.7 mV), but part of that drop comes from the calibration and not from the
circuit. In the fault-free runs the calibration window is 0.36 UI at the slow corner,
and E(inf) over the main step stays at 0.68 to 0.70 over the three corners. Taking
both runs at early code 0, with late codes 3 and 1, would keep the calibration
window above 0.5 UI. Not fixed.

Model against the lane at the slow corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The ``lane`` bench at the slow corner (schematic, 225 bits simulated, 162 compared,
preset pe_cur 3, early 0, late 3, DCC code 6) gave a far-end eye of 52.52 mV, and the
model on the same victim and aggressor bits read 72.96 mV (38.92 %). The bench now
keeps both far-end waveforms in its run folder (``far.txt``, ``model_far.txt`` and a
plot, ``model_far.png``). Sampled at the lane's own phase (0.22 UI), bits equal to the
one before differed by 1 to 3 mV on average, bits after an edge by 3 to 8 mV, and lone
bits (010 and 101) by up to 13 to 16 mV. The difference did not follow
the aggressors (correlation -0.01 with their sum), and the model placed them at the
bench's phases. Two causes were found.

- The emphasis of a lone bit's second edge is cut short. Runs of the transmitter and
  channel alone (scratch decks of the bench's step deck with the preset's codes,
  schematic, slow corner, an ideal serial edge) show the falling
  edge of a 010 pulse reaching the pads with a smaller and shorter emphasis pulse
  than the superposed steps give, because the window gates of the second edge open
  while those of the first still conduct. The superposed steps missed the far end of
  such a pulse by 15.3 mV at early 0 and late 3 (gate window 1.20 UI), by 10.9 mV at
  early 1 and late 2 (1.06 UI) and by 4.6 mV at early 0 and late 0 (0.91 UI). The
  falling step itself differs little: it crosses mid-level 4.5 ps after the rising
  one at the far end and 10 ps at the pads.
- The lane's serial edges do not sit on the slot grid that the duty run gives. In the
  lane, odd bits start 16.0 ps early (an alternate-width error e of -16.0 ps, bit k
  starting at kT plus e when k is odd), against -2.4 ps from the duty run at the same
  code, and single edges scatter by 5 to 8 ps rms.

The suspected emphasis step from short calibration windows was not the cause here.
At pe_cur 3, early 0 and late 3 the step composed from M and E matched a direct step
run of that preset within 2.0 mV, with the same settled level (260.1 mV).

The model now carries the three edge terms of the committed preset (see Edges that do
not add, under the link model). For a first comparison the bench placed the model's
victim edges at the lane's own serial crossings, and printed the model's eye on the duty
run's slot grid beside it. Those runs (schematic, 225 bits simulated, 162 compared) gave
the figures in the table below, with the lane's alternate-width error in the last column.

=========  ===============  ==============  =========  ==================  ===============
Corner     Transistor (mV)  Model (mV)      Error      Model on slot grid  Lane e (ps)
=========  ===============  ==============  =========  ==================  ===============
slow       51.90            55.58           7.09 %     67.13 mV            -16.2
typical    64.79            64.92           0.21 %     67.59 mV            -1.4
fast       57.18            56.00           2.05 %     58.10 mV            -11.8
=========  ===============  ==============  =========  ==================  ===============

With the terms the model's worst aggressor phases moved (0.992 UI at slow, 0.566 UI at
typical and 0.238 UI at fast), so the transistor eyes differ from the earlier runs
(52.52, 65.08 and 62.32 mV). The edge terms lower the model margins at the slow corner
from -23.5 mV to -29.7 mV (margin_ui stays at -0.15 UI), because every lone one now
loses part of its second edge's emphasis.

Edges read from the run under comparison are not block parameters, so the bench now takes
them from the serialiser run (see Serialiser timing from a block run).

Serialiser timing from a block run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The duty run drives the last serialiser stage with static inputs, so it sees the clock
but not the data path. In the lane runs alternate bits differed by -16.2 ps at slow,
-1.4 ps at typical and -11.8 ps at fast, against -2.4, +9.2 and -7.9 ps from the duty run
at the same codes. The model's edge timing now comes from a run of the serialiser alone:
the clock path, dividers, tree and duty detector of the lane's top level with their wire
loads (as the ``tree`` bench builds them), the transmitter left out and the input stages
of its three delay cells on the serial net. The run takes the lane's PRBS7 words, the
lane's DCC code and the lane's divider start states at the corner, so its slot grid is
the lane's. It replaces the duty run in the ``lane``, ``model`` and ``linkruns`` benches.

In the slow-corner lane run with the code 6, single serial edges scattered by 8.0 ps rms
about an even and odd grid. An offset for each of the 16 bit positions in the word left
7.2 ps rms, and 5.5 ps with rising and falling edges apart. The edges fell into eight
tight groups instead, set by the parity of the bit, bit k-2 and bit k (bit k-1 is the
complement on an edge). A table of those eight means leaves 0.45 ps rms in the
serialiser run. The entries at the three corners, taken from 11 to 44 ns of the
serialiser run in the ``lane`` bench runs below, are given in the following table (ps,
against the run's mean grid, bits k-2, k-1 and k). Parity is counted from the first slot
after t = 0, so which half is even is not the same at every corner.

=========  ======  ======  ======  ======  ======  ======  ======  ======
Corner     Even bits                       Odd bits
---------  ------------------------------  ------------------------------
\          010     001     110     101     010     001     110     101
=========  ======  ======  ======  ======  ======  ======  ======  ======
slow       6.12    13.91   16.08   -2.06   -6.16   -3.79   4.58    -19.71
typical    0.47    2.25    5.89    -5.71   2.01    -1.24   6.71    -9.21
fast       -5.30   -4.32   -1.85   -10.20  6.01    11.70   10.49   3.98
=========  ======  ======  ======  ======  ======  ======  ======  ======

An edge whose input of the last stage changed in the bit before (001 and 110) starts
10 to 16 ps later at the slow corner than one of the same direction whose input held
(101 and 010), so the last stage's edges follow its inputs' arrival as well as the
clock. The cause inside the tree was not probed. A 90 ns serialiser run at the slow
corner, compared edge by edge with the serial net of the earlier slow lane run (same
words and code, 93 edges after 11 ns), placed the edges 1.06 ps late on average, with
1.34 ps rms and 2.9 ps at most, which is the inverter load standing in for the delay
cells. A table from 11 to 44 ns of that run predicts the lane's judged edges within
1.41 ps rms, against 1.40 ps from the whole 90 ns, so the bench stops at 44 ns, where
every entry holds two edges.

The ``lane`` bench with the table (schematic, 225 bits simulated, 162 compared) gives
the figures in the table below. The model's eye is built on the table, and the grid
eye on an even and odd grid a parity's mean offset apart (``serial_parity_ps``). The
lane's serial crossings are compared with the table (``serial_lane_rms_ps``, judged
edges only) and used for nothing else. The last column gives the serialiser run's CPU
seconds.

=========  ===============  ==========  =======  =========  ==========  ==============  ==============
Corner     Transistor (mV)  Model (mV)  Error    Grid (mV)  Grid error  Lane rms (ps)   Serialiser (s)
=========  ===============  ==========  =======  =========  ==========  ==============  ==============
slow       52.25            56.17       7.51 %   62.76      20.11 %     1.44            132.9
typical    64.68            65.54       1.33 %   67.82      4.85 %      2.47            141.4
fast       56.69            56.32       0.66 %   58.01      2.32 %      2.36            199.3
=========  ===============  ==========  =======  =========  ==========  ==============  ==============

The table costs the model's margins at the slow corner 9.8 mV against the slot grid of
the duty run: margin_mv is -39.5 mV and margin_ui -0.150 UI, because the worst pattern
now also places each edge at its worst history. On the same responses the model gives
-34.4 mV with each entry replaced by its parity's mean and -28.9 mV with every edge on
the slot grid. Not fixed.

Data history at the last stage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The late edges after a changed input come from the node between the data device and
the select device of the mux branch that makes the edge (ma_up and mb_up for a rising
serial edge, ma_dn and mb_dn for a falling one). The branch was last selected two bits
before. If its data device was on then, it held the node at the rail. If the data device
was off, the node drained through the select device into y_n until that device cut off,
about one threshold from the other rail. The data device is off while the branch waits
to make the edge, so the node floats at the level that bit k-2 left. When the select
device turns on, the node shares its charge with y_n against the edge. After a changed
input the node starts at the rail, and after a held input near mid-supply.

The lane bench's serialiser deck (cells of commit b3c9f73, schematic, slow corner,
code 6) was run as a scratch deck to 44 ns with a 5 ps step ceiling and the last stage's
nodes saved. Its 36 edges after 11 ns were sorted by branch and by bits k-2, k-1 and k.
The next table gives the level of the floating node at the ck crossing that selects the
branch and the mean delays from that crossing to the y_n and serial crossings.

=======  ====  ======  =========  ==============  ==================
Branch   Bits  Node    Level (V)  ck to y_n (ps)  ck to serial (ps)
=======  ====  ======  =========  ==============  ==================
A        101   ma_up   0.58       66.7            168.9
A        001   ma_up   1.19       85.7            188.1
A        010   ma_dn   0.56       66.3            166.6
A        110   ma_dn   -0.05      78.5            179.1
B        101   mb_up   0.59       64.8            166.5
B        001   mb_up   1.19       83.2            185.5
B        010   mb_dn   0.55       68.6            168.9
B        110   mb_dn   -0.04      80.8            181.3
=======  ====  ======  =========  ==============  ==================

The whole difference arises at y_n, 19.0 and 18.3 ps for rising and 12.2 and 12.1 ps
for falling serial edges. The driver adds 100 to 102.4 ps to every edge. The latch
outputs had settled. a_hold and b_late crossed mid-level 171 to 231 ps before the
selecting ck crossing and stood within 15 mV of their rails at it.

A second scratch deck held the last stage alone. ckin, dcc (code 6) and ckgen clocked
it from the bench clock, with the first divider, the filters and the lane's wire loads
on ck and ckb. s2_0 and s2_1 came through copies of the stage's output driver with 8 fF
of wire and crossed 40 ps after the ck fall, as in the lane. The deck sent 128 bits of
PRBS7 with a 5 ps step ceiling, and its 65 edges after 6 ns matched the serialiser deck
within 0.3 ps for every history. With the inputs 290 ps earlier, a_hold crossed 50 to
58 ps earlier (b_late is timed by the clock of latch B2) and no history moved by more
than 0.1 ps. Setup plays no part.

The effect belongs to the topology. Each branch is a clocked inverter with its data
devices at the rails, whose inner nodes float while the branch waits. The sizes set its
amount. Since the data devices were doubled to balance the rising and falling edges
(see Rise and fall delays of the last stage), each inner node carries the junctions of
a 4 um and a 2 um device. The table under Serialiser timing from a block run was taken
before that change. The serialiser deck as the lane bench runs it (25 ps step ceiling,
code 6) now gives 19.0 ps for rising and 12.5 and 12.3 ps for falling edges at the slow
corner, for the even and odd bits, within 0.3 ps of the run with the 5 ps ceiling.

Four changes of the mux were tried in the second deck at the slow corner. The next table
gives, in ps, the delay of an edge after a changed input less that after a held input
for each branch and direction, and the range of the eight mean delays from ck to
serial. The last column counts the devices that each change adds to the stage.

================================  ======  ======  ======  ======  ===============  =======
Mux                               Rise A  Rise B  Fall A  Fall B  ck to serial     Devices
================================  ======  ======  ======  ======  ===============  =======
Present                           19.1    19.1    12.3    12.4    166.6 to 188.0   0
Data devices at the select size   15.8    16.3    10.2    11.0    192.7 to 211.1   0
Select devices at the rails       0.9     8.4     -1.4    4.8     241.6 to 255.6   0
Inner nodes drained to far rail   9.3     3.0     10.0    8.1     157.0 to 168.4   8
Inner nodes reset to their rail   0.6     0.7     0.4     0.6     177.9 to 184.9   4
================================  ======  ======  ======  ======  ===============  =======

Data devices at the select size (the present driver kept) shrink the effect by about a
sixth and make every edge 27 ps later on average. Swapping each stack puts the inner
nodes of the waiting branch on y_n through its data devices. Edges of one history then
scatter by up to 17 ps, and every edge is 76 ps later on average. Draining the node to
the far rail through stacks of two 0.3 um devices, gated by the deselecting clock and
the data, left it 0.36 to 0.74 V short of that rail after a changed input, because the
drain only starts when the data arrives.

Only the reset removes the effect. A 0.3 um device on each inner node, switched by the
clock that deselects its branch, holds the node at its own rail while the branch waits
(a PMOS from vdd to ma_up on ck and an NMOS from ma_dn to vss on ckb, and on the B
branch the same with the clocks swapped). Every edge then takes the delay of a changed
input, with at most 0.7 ps of history and 0.5 ps of scatter within a history. The reset
adds 0.3 um of PMOS and 0.3 um of NMOS gate to each of ck and ckb, against 6.4 um and
5.9 um of gate that the stage puts on them now. Edges after a held input become 11 to
15 ps later and those after a changed input up to 3.4 ps earlier. The rising edge of
branch A trails its falling edge by 6.5 ps and that of branch B by 1.3 ps, against 2.3
and -2.4 ps for held inputs now, and the driver ratio would have to be set again. The
reset was not run at typical or fast, in the tree or lane benches, or with mismatch.
Every stage of the tree uses this cell, so the change would either reach every stage
or give the last stage a cell of its own. Not fixed.

Lane bench cost
~~~~~~~~~~~~~~~
The first slow-corner ``lane`` run took 875 s of CPU: 82 s for the DCC training, 74 s
for the gate delays and the duty run, 177 s for the step and aggressor runs and 527 s
for the 225-bit lane itself. The bench now prints each part, and the runs with the edge
terms gave the figures in the table below (CPU seconds).

=========  ========  ======  =========  =====  =========
Corner     Training  Timing  Responses  Lane   Whole run
=========  ========  ======  =========  =====  =========
slow       62        60      166        499    799
typical    61        71      235        604    981
fast       64        72      235        791    1172
=========  ========  ======  =========  =====  =========

The same decks moved by up to 20 % in CPU time from run to run with the load of the
machine. The lane deck is the largest share, and its length and 25 ps step ceiling are
set by the bits that the eye rows judge. The ``lane`` and ``model`` benches now measure
only the committed preset's emphasis code and pe_cur 3 (which the window calibration
needs), which saves two step runs, and add the three edge-term runs of that preset, so
the responses take one step run (25 to 35 s) more than before. The ``model`` bench at
the slow corner took 391 s of CPU. The benches share no results, so the training and
block runs are repeated by each bench at each corner.

The serialiser run that replaced the duty run takes 133 to 199 s, against about 40 s
for the duty run, and the runs with it gave the figures in the table below (CPU
seconds, timing includes the serialiser run). The ``model`` bench at the slow corner
took 448 s.

=========  ========  ======  =========  =====  =========
Corner     Training  Timing  Responses  Lane   Whole run
=========  ========  ======  =========  =====  =========
slow       55        153     194        556    957
typical    58        162     193        620    1032
fast       58        218     225        834    1335
=========  ========  ======  =========  =====  =========

Aggressor tail past 48 UI at the fast corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With a PMOS-input CMFB amplifier (since taken out) the ``lane`` bench at the fast corner
stopped in its block runs, because the second aggressor's step at the victim's receiver still moved 1.35 % over its
last 8 UI of the 48 UI that the aggressor deck gave each edge (1 % is allowed). The same deck
with the former amplifier read 0.91 %. The aggressors couple into one victim line each, so
part of their edge reaches the victim's common mode. The common-mode loop answers through the
main N tail, which also sets the differential level, so the crosstalk carries a tail at the
loop's speed, and the faster loop of the new amplifier makes it larger. In the same deck with
the edges 96 UI apart (schematic, fast corner, scratch copy of the CI run's deck) the two
steps move 0.27 % and 0.08 % over their last 8 UI, and the second one ends at -0.42 mV
against -0.26 mV when cut at 48 UI, so the shorter run also misread the tail. The aggressor
deck now gives each edge 96 UI, the length of the other responses, which doubles that deck's
run time, and this stays with the NMOS-pair amplifier because the longer run also reads the
tail better.

Window offset follows the operating point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The step runs start from their operating point and take the first edge 2 UI later, and
the window offset comes from pulse areas summed over the whole 101 UI of the runs. The
operating point is solved only within the Newton tolerances, and an error there decays
during the run and adds to the area. In a trial at the slow corner the step decks found
their operating point by source stepping instead of gmin stepping. The pads of the
pe_cur 0 deck then started 80 uV further apart (differential) than with gmin stepping,
while the pe_cur 3 deck at late code 0 agreed within 0.1 uV. The window offset moved by 4.2 ps (every
window figure by 0.0106 UI), the emphasis step from 144.69 to 142.83 mV and margin_mv
from -36.418 to -36.539 mV (``model`` bench, schematic, slow corner, both runs on the
same machine load). At the typical corner the two solutions agreed within 0.1 uV at the
pads and no margin figure moved. The decks keep gmin stepping, whose solutions at pe_cur 0
and 3 agreed within 1 uV there, but nothing bounds the error that another corner or a
mismatch sample may leave. A quiet span before the edge, long enough for the common-mode
loop to settle, or areas taken against the level just before the edge would remove the
dependence. Not fixed.

12. Duty bench
==============

The figures in this section come from the ``duty`` bench (schematic, no extraction). Each
word's run simulates 31 bits of 1010 through the whole lane and the 24-inch channel, and
the widths are taken over the 18 whole bits from 4 ns on.

Full code table over the budget
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
All 32 codes of the corrector at the 46 % clock took 133 s of CPU at typical, most of
the bench's budget before any lane run. The bench now measures only the codes that the
logic's search sets. It runs the search on a table filled in from the codes measured so
far, measures every code that the search set, and repeats until no new code is set, so
the result is that of the full table. Seven codes in two ngspice runs were needed at the
slow and typical corners (37 s and 25 s of CPU).

Tree latency in the pattern run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Started from the DC operating point with the words held, the serial node stayed static
for the first 10.4 ns, until the stage clocks had carried the word through every latch.
The pattern runs now start with every latch of the tree at the level that the word gives
it, so the pads toggle from the first clock edge. The widths move by about 7 ps over the
first 4 ns and by about 1 ps after that.

Comparator clock with gate loads only
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With a 1 ns step ceiling and nothing but the latch's gates on cmp_clk behind 50 ohm, the
offset run stopped on a time step too small at a clock edge. The clock net now carries
10 fF of wire, and the run keeps a 100 ps ceiling.

Edges of the pad waveform
~~~~~~~~~~~~~~~~~~~~~~~~~
The difference of the two words splits into a part that changes sign with the word, set
by the clock at the last stage, and a part that does not, set by the rising and falling
edges. At the kept code the clock part was -3.6 ps at the slow corner and -4.3 ps at
typical, inside the 6 ps that one fine step and the ckgen sum are given. The edge part
was 32.4 ps at the slow corner and 25.2 ps at typical against 4 ps, because the falling
differential edge crosses its mid-level later than the rising edge does. The larger
difference was therefore 36.0 ps at the slow corner and 29.5 ps at typical. A later
typical run, whose cells differed only in the leg sizes of the late delay line, gave an
edge part of 38.6 ps and a larger difference of 43.0 ps. The edge part is traced block by
block in the next section.

Sources of the edge part
~~~~~~~~~~~~~~~~~~~~~~~~
The bench's own pattern decks were run again as scratch decks with every node along the
path saved (schematic, 31 bits of each word, code 18 at typical and code 14 at the slow
corner, pe_cur 3, early 0 and late 3), and once more at pe_cur 0. Each node's alternate
widths were read as the bench reads the pads, at the local mid-level of the node's own
swing and with the node's polarity taken to the data. The two words were averaged, which
removes the clock part. A positive figure widens the data-one bits, so the falling data
edge lags the rising one by half the figure. The next table gives what each block adds
between the named nodes (xm2 below the lane, xrep below the transmitter). The
pre-driver and main bridge row comes from the pe_cur 0 runs, and the emphasis row is the
change of the output stage's share from pe_cur 0 to pe_cur 3. The first row is the small
part of the clock's own asymmetry that follows the word, and the rows add up to the last.
The table was taken with the former last stage. Its two rows were rebalanced since (see
Rise and fall delays of the last stage, under the serialiser), and the duty bench then read
an edge part of 13.7 ps and a larger difference of 17.6 ps at typical.

===================================  =======================  ==========  =======
Block                                Nodes                    Typical ps  Slow ps
===================================  =======================  ==========  =======
Clock at the last stage, word part   ck                       -0.5        +0.5
Last stage, mux                      ck to xm2.y_n            +5.8        +1.7
Last stage, output inverter          xm2.y_n to serial        +13.1       +21.0
Replica delay, input inverter        serial to xrep.in        -9.1        -11.4
Replica delay, first starved stage   xrep.in to xrep.out1     +18.5       +30.7
Replica delay, gate-delay pair       xrep.out1 to xrep.pair2  +2.0        -3.5
Replica delay, split                 xrep.pair2 to dp - dn    +10.3       +17.6
Pre-driver and main bridge           dp - dn to txp - txn     +4.8        +10.2
Emphasis bridge and window gates     pe_cur 3 against 0       -7.0        -17.4
Edge part at the pads                txp - txn                38.0        49.4
===================================  =======================  ==========  =======

The next table gives the mean crossing time of each node, at its local mid-level, after
the serial net's crossing for a rising and for a falling data edge (pe_cur 3, both words).
An inverting node, such as dn or a P-switch drive, crosses the other way. The pre-driver's
drives are skewed on purpose, so that each P gate falls early and rises late and each N
gate rises early and falls late. What matters at the pads is each drive against its mirror
on the other side (gpp on a rising edge against gpn on a falling edge), and these lag by 8
to 15 ps on the falling edge at typical, which dp and dn already carry.

=========  ===============  ===============  ============  ============
Node       Typical rise ps  Typical fall ps  Slow rise ps  Slow fall ps
=========  ===============  ===============  ============  ============
dp         363.3            376.8            476.7         496.6
dn         372.0            381.1            489.0         503.7
gpp        464.1            548.5            617.3         716.9
gpn        539.7            479.4            704.9         641.1
gnp        493.4            459.1            661.6         603.3
gnn        450.7            508.7            591.7         684.9
d_e        258.6            256.0            345.7         340.8
d_l        563.2            574.7            705.6         725.4
txp        491.5            496.9            655.1         656.2
txn        478.0            496.4            654.5         674.2
txp - txn  486.7            496.5            654.8         667.9
=========  ===============  ===============  ============  ============

The window gates open and close as in the next table, in ps after the serial edge that
opens them, at the middle of the supply. A rising data edge opens g_pp and g_nn, a
falling one g_pn and g_np. At typical the falling edge's P window opens 16 ps before the
rising edge's, and at the slow corner both falling-edge windows open earlier, by 17 and
49 ps. This fits the emphasis taking part of the edge part off.

====  ===============  ================  ============  =============
Gate  Typical open ps  Typical close ps  Slow open ps  Slow close ps
====  ===============  ================  ============  =============
g_pp  427.2            799.5             609.7         979.5
g_nn  424.0            783.6             644.0         956.0
g_pn  410.8            792.7             593.2         976.3
g_np  426.3            782.8             595.0         960.9
====  ===============  ================  ============  =============

Almost all of the edge part is made on the single-ended path from the last stage to the
split, 40.2 ps at typical and 56.6 ps at the slow corner. The largest share comes from
the first current-starved stage of the main-path replica (dly_replica, node ramp1). Its
rising ramp leads the falling one by about 60 mV 80 ps after the input edge at both
corners, so the rising data edge leaves the stage 9 ps (typical) and 15 ps (slow) ahead of
the falling one. The last stage's output inverter (2u/4u into the serial net) lets its
falling output lag by 6.5 and 10.5 ps, and the replica's input inverter takes back 4.5 and
5.7 ps of that lag. Where the two blocks meet, the mid-level is a convention, but their
sum in the table (4.0 and 9.6 ps) is not. In the split the true output (pass gate and
inverter, dp) adds 15.4 and 23.6 ps and the complement (two inverters, dn) 6.9 and
13.4 ps.

On each pad alone the pre-driver sides add -16.1 ps (txp) and +18.5 ps (txn) at typical
and pe_cur 3. They differ in sign because one side sees a rising input on a rising data
edge and the other a falling input, and only their difference reaches the differential
pads. The emphasis works against the edge part at late code 3, so a change of the late
line can move the pad figure by a similar amount, as the run with other late-line legs did
(13 ps). The duty budget in the architecture (section 6, Duty correction) gives the last
stage and the pre-driver 4 ps of rise and fall asymmetry and the replica delay none.

Mismatch moves the same stage. In one scratch sample (typical mismatch models, seed 3,
code 18) the first starved stage gave -17.7 ps in place of +18.5 ps and the edge part at
the pads fell to 19.9 ps. One sample is no sweep, but the replica is likely to set much of
the spread of row duty_mismatch (4 to 75 ps). A slow starved ramp turns a few millivolts
of threshold or a few percent of source current into picoseconds at the restoring
inverter. Holding the edge part near 4 ps needs a single-ended path whose every stage is
balanced at every corner and sample, or a main path in which each data edge passes one
rising and one falling transition in every stage, such as complementary lines that form dp
and dn. Both are changes to dly_replica and latch_mux. Not fixed.

Complementary lines in the main-path delay
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The replica delay now forms dp and dn from two matched lines that share the bias legs and
the starving references. The dp line takes the serial net through an inverter and the dn
line through a pass gate. Each line then has a buffer, a starved stage with its restoring
inverter, the gate-delay pair, a pre stage and an output inverter, and the cross-coupled
keepers stay at the outputs. On every data edge one line's ramp rises while the other's
falls, so each edge of dp - dn is the mean of one rising and one falling ramp in matched
stages. The leg went from 24 to 28 units (see the end of this section).

A line driven straight from the pass gate ran 15 ps late on its falling ramp at typical
against the line behind the inverter. A starved stage starts its ramp only when the switch
of the other side turns off, near the top of its input edge, and the pass gate's output
reaches the rails slowly. Each line now has its own buffer of the same size, so both
starved stages see inverter edges of one shape, and the two lines then added +30.1 and
-27.7 ps of width at the slow corner, which cancel within 2.4 ps.

The inverter and the pass gate at the input do not cancel one another, and their sum is
set by the inverter's NMOS width. At 2u/2u, balanced in scratch decks that drive the last
stage's driver from ideal 40 ps edges, the replica still added 7.3, 9.6 and 7.6 ps of
edge part in the lane at typical, slow and fast, because the lane's serial edges are
slower. The figures come from the pattern decks of the ``duty`` runs of that first cut at
the three corners, run again with every node of the path saved (schematic, 31 bits of each
word, both words averaged, not committed, recorded at commit ecfb2a8). The next table gives
the edge part at the serial net, the mean of dp and dn, and the pads.

=========  =========  ==========  ========  ===============
Corner     Serial ps  dp, dn ps   Pads ps   Pads less dp, dn
=========  =========  ==========  ========  ===============
Typical    +2.2       +9.5        +0.8      -8.7
Slow       +3.3       +12.9       +15.5     +2.6
Fast       -1.5       +6.1        -4.7      -10.8
=========  =========  ==========  ========  ===============

The part added after dp and dn (pre-driver, both bridges and the emphasis window) moves
by 13 ps between the corners, and the early line's output alone has an edge part of
-12.6, -25.5 and -13.3 ps there. A replica that adds the same small amount at every corner
is then the best that the main path can do, and with the clock parts of these runs row
duty leaves it +0.5 to +2.9 ps.
The inverter's NMOS was cut to 1.6u, tuned in scratch decks that drive the driver with the
lane's own y_n waveform at each corner, where the replica then adds +0.5, +2.5 and +1.7 ps.
The next table gives the ``duty`` bench at the kept code with the leg at 26 units (not
committed) and at 28 units (the circuits of commit ecfb2a8), each run as
``signoff sim -j 1 --samples 0 signoff/aalspur.toml duty --corner CORNER`` and recorded at
commit ecfb2a8.

=========  ====  =====  ==============  =============  ============
Corner     Code  Leg    width_diff ps   Clock part ps  Edge part ps
=========  ====  =====  ==============  =============  ============
Typical    17    26     7.80            -2.77          -5.04
Slow       13    26     7.28            -2.70          +4.59
Fast       18    26     9.37            -1.46          -7.91
Typical    17    28     6.76            -2.35          -4.42
Slow       13    28     8.30            -3.39          +4.91
Fast       18    28     8.43            -0.33          -8.10
=========  ====  =====  ==============  =============  ============

The leg sets the main path's delay against the emphasis window. With 26 units the mean
delay to dp kept its place against the window within 1.1 ps at every corner, but the
``txdc`` bench read boost3 0.07 dB lower than before at ff, -40 C and 0.04 dB lower at
ss, -40 C. In copies of the tree run at ff, -40 C alone, boost3 read 3.334, 3.368 and
3.414 dB at 25, 26 and 27 units, so a faster main path gains about 0.04 dB a unit. The
leg is now 28 units. The next table gives the ``txdc`` bench (schematic, both
temperatures, early 0 and late 3, boost0 in dB) before the change and with the final
cell. The fast figures before come from a copy of the tree that holds the former cell,
and the slow ones from an earlier run of the bench on the same tree.

=========  ========  ========  ========  ========  ========  ========
Point      boost3    boost3    boost0    boost0    Tail Vds  Tail Vds
\          before    after     before    after     before    after
=========  ========  ========  ========  ========  ========  ========
ff, -40 C  3.442 dB  3.461 dB  -0.712    -0.714    0.241 V   0.252 V
ff, 125 C  3.364 dB  3.423 dB  -0.731    -0.736    0.255 V   0.273 V
ss, -40 C  5.625 dB  5.620 dB  -0.803    -0.839    0.1615 V  0.1601 V
ss, 125 C  5.561 dB  5.580 dB  -1.142    -1.113    0.1727 V  0.1715 V
=========  ========  ========  ========  ========  ========  ========

At ss, -40 C the tail Vds was 0.1605 V with 26 units and is 0.1601 V with 28, against
0.1615 V before, so the loss of 1 to 1.4 mV comes with the new lines and not with the leg.
Its cause was not probed.

The ``dly`` bench (schematic, isolated edges behind a 2u/4u inverter and 30 fF) gives the
alignment below. The figures after the change come from the ``dly`` bench at the three
corners on the circuits of commit ecfb2a8. Those before it come from the same bench at
typical on the circuits of commit ea92b0f and, at the other corners, from the bench's own
deck run again with the former cell (scratch runs, not committed). All are recorded at
commit ecfb2a8. Window less
main is gate_open_ps_e0 less the mean of rep_rise_ps and rep_fall_ps.

=================  ======  ======  ======  ======  ======  ======
Figure (ps, uA)    Typ     Typ     Slow    Slow    Fast    Fast
\                  before  after   before  after   before  after
=================  ======  ======  ======  ======  ======  ======
rep_rise_ps        354.3   363.7   471.1   485.3   271.1   273.3
rep_fall_ps        369.8   360.1   490.7   480.2   277.1   274.6
gate_open_ps_e0    405.2   410.2   553.9   561.3   302.6   306.0
Window less main   43.1    48.3    73.0    78.6    28.5    32.1
align_rf_ps_e0     23.1    6.0     32.2    9.9     11.8    8.3
skew_rise_ps       -9.3    5.8     -12.8   9.3     -6.2    2.1
skew_fall_ps       -3.6    -4.8    -6.4    -8.6    -3.0    -0.9
i_rep_ua           339.8   471.6   315.7   437.5   375.7   520.6
=================  ======  ======  ======  ======  ======  ======

The main path's mean delay to dp is within 2 ps of its former value, but the two new
inputs load the serial net, so the early line's input switches later and the window gates
open 3.4 to 7.4 ps later after the serial edge. The window therefore opens 3.6 to 5.6 ps
later against dp than before. Against dp - dn the move is larger (about 8 ps at
typical), because dn used to cross 5 to 10 ps after dp and the two now cross together on
average.
Each output alone keeps part of the inverter's and the pass gate's rise and fall
difference, so dp leads dn by up to 9 ps on one edge and lags on the other, which dp - dn
does not see. The replica draws 130 uA more, about 0.06 pJ a bit at typical.

Row duty_mismatch is still missed. The eight samples at typical (``duty`` bench with
``--samples 8`` on the circuits of commit ecfb2a8) read 5.7 to 14.9 ps against 8.5 to 43.9
ps before the change, and three
exceed 12 ps (13.6, 13.8 and 14.9 ps). Their edge parts span -10.8 to +9.2 ps and their
clock parts -8.6 to +3.8 ps, at kept codes 11 to 19. In dp - dn a mismatch between the
two lines is halved, but each line's starved stage still turns a few millivolts of
threshold into picoseconds. In scratch decks with ideal serial edges and five seeds, the
replica's share of the width moved over 14.4 ps (-8.5 to +5.9 ps), against 31.7 ps over
six seeds for the former cell. The nominal edge part at typical (-4.4 ps) also leaves
the samples little room on the negative side. Not fixed.

Operating point of the pattern runs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The bench cost about 270 s of CPU at typical and 400 s at the slow corner, most of it in
the two pattern runs, against an aim of 3 minutes. With the tree and the dividers held by
.ic, ngspice found each pattern run's operating point by gmin stepping, which took 42 s of
CPU at typical and 120 s at the slow corner in scratch decks that stop 20 ps after the
start. Source stepping (option gminsteps=0) found the same point in 29 s and 18 s (119 s
and 39 s at the fast corner), and the pads of a whole run agreed within 0.03 ps. The
pattern runs now use source stepping. It is sensitive to the form of the deck, and it
failed for word 0xaaaa at typical in a deck whose .ic lines were only grouped differently.
Holding one node of each latch (a_hold, b_hold, b_late and the stage output) and leaving
the complement nodes to the keepers saves another 5 to 10 s a run at typical. The bench
checks the 45 complement nodes at the first time point and, when one is off or source
stepping fails, runs again with every node held, then with gmin stepping (start_retries).

Guiding the latches by .nodeset in place of .ic took 11 to 22 s, but in four of eight
scratch runs latches that were opaque at the start settled in the wrong state or at
mid-rail, so the tree stays held by .ic. The next table gives the CPU seconds of
signoff sim runs of the bench (schematic, 62 bits of the lane) before and after the
change. The machine was shared with other runs, so the figures vary by about 20 % from
run to run.

=======  ======  ==========  ==========  ==========  =======  =====
Corner   Change  Comparator  Code table  Draw check  Pattern  Total
=======  ======  ==========  ==========  ==========  =======  =====
typical  before  20.5        25.4        none        213.3    269
typical  after   21.3        24.2        0.8         166.9    220
slow     before  20.0        33.4        none        332.3    396
slow     after   24.4        25.3        0.8         142.7    201
fast     after   18.0        21.8        0.8         183.0    231
=======  ======  ==========  ==========  ==========  =======  =====

The fast corner was not run before the change, and its scratch operating points suggest
about 160 s more. The total is the user CPU time of the whole bench, with the logic's
search. The figures of every run after the change equal those before within 0.03 ps, and
no run started again. The bench still costs 3.4 to 3.9 minutes against the aim of 3. What
is left is mostly the transient of the whole lane and channel, 60 to 75 s for each word,
whose first 4 ns are needed for settling and the rest for 18 whole bits. Not fixed.

Comparator decisions at the fast corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
At the fast corner (ff, 1.26 V, -40 C) the StrongARM behind the duty filters did not
flip once as its input difference rose by 0.8 mV a decision. The straight decisions
changed 13 times between -9.1 mV and +9.6 mV, and the swapped ones 11 times between
-13.9 mV and +6.5 mV, where the slow and typical corners each flip cleanly. That zone is
about 7 ps of high time, and successive decisions in it tend to alternate, which first
pointed to state carried from one decision into the next. The cause was the solver's
tolerance on a short integration, and a longer tail fixed it (see Scattered decisions at
the fast corner, under the clock path).

Filter settling against the logic's wait
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The filters' step response reached 63 % after 184 ns at typical and 228 ns at the slow
corner. The logic waits 59 word-clock cycles (755 ns) after each code change, which is
3.3 tau at the slow corner rather than five, so about 4 % of each code step is still
settling at a decision. The bench gives the logic's model the measured tau, so the kept
code includes this effect. The default wait is now 96 cycles (see Settle wait shorter than
five time constants, under the logic).

Search time-out on a near tie
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
In mismatch sample 2 at typical the comparator's offset was -10.8 mV, and code 19 settled
only 0.08 mV beyond the straight pass's threshold. After the wait the filter difference
still lay 0.08 mV short of it, so the first decision at code 19 was 0 and the second was
1. The logic took the disagreement as a failed pass, ran the search again with the same
result and ended in a flagged time-out, although codes 18 and 19 both lie within one step
of the balance. The sequencer now keeps such a pass (see Pass repeated on a near tie,
under the logic). In the rerun with the 96-cycle wait and the weaker comparator tail the
same sample settled clear of the tie, with flips 18 and 15, kept code 17 and no time-out.

Mismatch draws of the separate decks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The code table, the comparator run and the two pattern runs are separate decks, and each
draws its own mismatch from the sample's seed. In mismatch sample 1 at typical the clock
part of the width difference was -8.6 ps at a kept code whose table residual was -0.5 ps,
which pointed to the kept code being found on one draw of the corrector and applied to
another.

ngspice draws the values in the order in which it expands the deck's transistors, and the
code table deck and the pattern decks both begin with ckin, dcc and ckgen. In scratch
decks with the typical mismatch models and one seed, the code table and the pattern run
gave the same threshold shift (delvto) to every probed corrector transistor, up to the
last one of ckgen, to all seven printed digits. The clock loads in the code table (xm2 and
xdiv1), which come in another order there, drew other values. The kept code therefore
meets the corrector that it was found on. The bench now prints delvto and factuo of all
107 corrector transistors from a parse of the code table deck and from both pattern runs,
and fails when any value differs (corrector_draws_compared, 214 values).

What the decks do not share is the draw of the clock loads in the code table and that of
the offset run's filters and comparator, whose offset enters only the search. One deck
holding every run would not share more. A second clock path or detector in the lane's
deck draws new values, the offset run's ramp cannot reach the lane's own filters, whose
inputs lie inside the top level, and each code would cost a transient of the whole lane.

In a scratch run of the whole bench on the seed-3 sample above, the search kept code 13,
whose table residual is -0.75 ps, and the pads read -9.4 ps of clock part, 19.0 ps of edge
part and 28.5 ps at the worse word. The lane's ck had -2.7 ps of high-time error at that
code, which accounts for -5.5 ps of the clock part, and the last stage for most of the
rest (at code 18 its mux alone moved the clock part by -4.1 ps, against -0.9 ps without
mismatch). Two effects therefore give such a clock part with one draw of the corrector.
The last stage's two branches carry alternate bits, so a mismatch between them moves the
alternate widths with the word as a clock error does, and the filters on ck and ckb cannot
see it. The lane's ck also differs from the code table's at the same code, by 1.0 ps of
high time without mismatch and by 2.0 ps in that sample, perhaps through the clock loads,
whose draws differ, and the dividers behind xdiv1, which the code table leaves out. That
difference was not probed further, and sample 1 itself was not run again. Not fixed.

Lane clock against the code table
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
At typical the ``duty`` run

``signoff sim signoff/aalspur.toml duty --corner typical -j 1 --samples 0``

on commit b3c9f73 (schematic with the output stage extracted, no mismatch samples) kept
code 17, where the code table reads -0.901 ps of ck high-time error and the lane's ck
-2.018 ps. Scratch decks built from that run's code table deck (code 17, 46 % clock, run
to 12.4 ns) and its 0x5555 pattern deck (31 bits of the lane, without the draw prints and
the start check) changed one thing at a time. They are not committed.

Two settings of the pattern deck give the whole difference, and the surroundings of the
clock path give none of it. The pattern deck starts from its operating point with the
bench clock low, so vf_p starts at ground and vf_n at the supply, and with a 184 ns time
constant the filters move only about 7 % towards their mean in 12.4 ns. Through its
78 kohm resistor each filter then draws up to 15 uA from its clock in one phase. This
shortened the ck high time by 0.42 ps at both the 5 and 10 ps steps, and the ck plus ckb
sum moved by 0.02 ps at most. The code table starts the filters at half the supply, where
the search leaves them. The rest comes from the pattern deck's 25 ps step against the code
table's 10 ps. ngspice takes the print step as the largest step when none is given, and at
25 ps the lane's ck lost a further 0.69 ps. Its last eight high-time errors scattered from
-1.29 to -2.46 ps, where at 10 ps they alternate by 0.33 ps from one period to the next,
as in the code table. The step error depends on the deck, because the code table deck read
+1.238 ps at 25 ps.

The following table gives the ck high-time error at code 17 for each deck, start of the
filters and time step.

==========  ================  ========  ========  ========
Deck        Filters start at  25 ps     10 ps     5 ps
==========  ================  ========  ========  ========
Code table  half the supply   +1.238    -0.901    -0.754
Code table  operating point   not run   -1.326    -1.178
Lane        operating point   -2.018    -1.329    -1.179
Lane        half the supply   -1.556    -0.903    -0.755
==========  ================  ========  ========  ========

The figures are in ps. Each of the following, added alone to the code table deck at 5 ps,
moved ck by 0.002 ps at most: the pattern deck's solver options (KLU, no gmin stepping),
the other three dividers, the tree holding 0x5555, and the transmitter with the pads and
channel on serial. The supply source and the bench clock behind its 50 ohm are the same in
both decks. The code table deck reads -0.713 ps at 1 ps. With 0xaaaa in the lane (10 ps,
filters at half the supply) ck reads -0.656 ps, because the last stage then holds the
other data on its two branches. The code table feeds the last stage as 0x5555 does.

The code table's set-up is the nearer one to the chip, because the search leaves the
filters near half the supply and its 10 ps step lies 0.19 ps from a 1 ps run, so it is
kept. Copying the lane's loads into it changed nothing and cost 6 to 7 times the CPU of a
code (106 to 125 s against 17 s in the 12.4 ns decks at 5 ps). The difference lies in the
pattern decks, and it reaches the pads. Both pattern decks were run again with the filters
held at half the supply by .ic, and the next table gives their width differences in ps.

========================  ========  ========  ==========  =========  ========
Pattern decks             0x5555    0xaaaa    Clock part  Edge part  Worst
========================  ========  ========  ==========  =========  ========
As in the bench, 25 ps    -4.095    +1.401    -2.748      -1.347     4.095
Filters held, 25 ps       -2.843    +0.025    -1.434      -1.409     2.843
Filters held, 10 ps       -1.820    -0.906    -0.457      -1.363     1.820
========================  ========  ========  ==========  =========  ========

Holding the filters costs no CPU. The 10 ps step cost 8 s more for 0x5555 (130.6 s against
122.5 s) and 14 s more for 0xaaaa (143.6 s against 130.0 s). The ``lane`` bench's deck
starts its filters from the operating point as well. Fixed: the ``duty`` bench's pattern
decks and the lane deck (``lane``, ``lane3g``, ``power``) now start both filters at half the
supply, and the pattern decks take a 10 ps step. The ``duty`` bench at typical then read
1.82 ps, the figure of the last row above, with lane_ck_error_ps -0.903 ps against the code
table's -0.901 ps (``signoff sim signoff/aalspur.toml duty --corner typical``, tree of commit
aa14a92 with the change). Its 8 mismatch samples read 2.8 to 15.2 ps (the attempts on row
duty_mismatch).


13. Crossed corners
===================

The locked corners pair ss transistors with wcs passives at 1.14 V and 125 C, and ff
transistors with bcs passives at 1.26 V and -40 C. The specification's supply and
temperature ranges allow the other combinations as well, and the kit's resistor and
capacitor corners vary independently of the transistor corner. Each block's shortest
configured bench was therefore run once at four crossings by ``make crossed``, outside CI.
The target runs ``signoff sim`` on ``benches/crossed.toml``, which includes the sign-off
configuration and adds the two passive corners. This pass ran on the circuits of commit
60a6490, which records it, and the second pass below on those of commit 70a29fc, recorded
at commit 1e7f759. Unless a reference run is named, every figure in this
section comes from those runs (schematic, no extraction, no mismatch samples), and the
deck header of every run was checked against its crossing.

The crossings and the way each is reached are given in the following table.

==============  =======  ======  ======  ========  ================================================
Crossing        Process  VDD     Temp    Passives  Reached by
==============  =======  ======  ======  ========  ================================================
Slow, cold      ss       1.14 V  -40 C   wcs       ``--corner slow --at temp=-40``
Fast, hot, low  ff       1.14 V  125 C   bcs       ``--corner fast --at vdd=1.14 --at temp=125``
ss, bcs         ss       1.14 V  125 C   bcs       ``--corner ss_bcs --at temp=125``
ff, wcs         ff       1.14 V  125 C   wcs       ``--corner ff_wcs --at temp=125``
==============  =======  ======  ======  ========  ================================================

Each run is held to one temperature by ``--at``, because rows with a temperature list
would otherwise run at both ends of the range. ``signoff sim`` reads ``vdd=1.14,temp=125``
as a list of supply values and refuses it, so each name takes its own ``--at``. Rows with a
temperature list already hold the slow corner at -40 C, so for ``txdc``, ``predrv``,
``rl`` and ``cmfb_loop`` the slow and cold crossing repeats a locked point. It is new for
the ``dcc`` rows, ``pad_edge`` and the benches that hold no row.

Supply and temperature of the passive crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bias unit is a bandgap voltage over rppd, so the resistor corner sets every tail
current. The rppd also sets the pre-driver pull-ups, the back-termination and sense
resistors, the corrector ramps and the duty filters, and cap_cmim sets the CMFB
compensation and the filter time constants.

With bcs passives the currents are highest and the resistive pull-ups weakest. Against ss
transistors this is worst at 1.14 V and 125 C, where the pre-driver pull-downs have the
least drive against the lowest load resistance and the tails and the CMFB trim device have
the least headroom for the larger current. The trim gate already sits high in the
amplifier's range at the slow corner's 125 C point.

With wcs passives the currents are lowest and the resistive edges, ramps and time
constants slowest. The rppd body resistance rises with temperature (170 ppm/K), and ff
transistors drive least at 1.14 V and 125 C, so that point gives the lowest currents and
the slowest RC edges for ff transistors.

Both passive crossings therefore sit at 1.14 V and 125 C. Each differs from another run
in its passives alone (ss, bcs from the slow corner's 125 C point, and ff, wcs from the
fast, hot, low crossing), which separates the passives' share of any change.

Benches and blocks
~~~~~~~~~~~~~~~~~~

The benches run at every crossing and the blocks that each one simulates are listed below.
Together they cover all fifteen cells of the configuration.

==========  ========================================================  ==============================
Bench       Blocks                                                    Rows held
==========  ========================================================  ==============================
predrv      predrv                                                    predrv_low
dly         dly_replica, dly_early, dly_late, pe_gates                none
txdc        dly_replica, dly_early, dly_late, pe_gates, predrv,       swing, common_mode, boost_off,
            txdrv, cmfb, bias                                         boost_max, boost_monotonic,
                                                                      tail_headroom, pad_edge
rl          as txdc                                                   return_loss
cmfb_loop   as txdc                                                   cmfb_phase_margin,
                                                                      cmfb_loop_error
cmfb_start  as txdc                                                   none
dcc         ckin, dcc, ckgen, duty_filt, strongarm                    dcc_residual, dcc_step,
                                                                      dcc_balance_step,
                                                                      dcc_reach_up, dcc_reach_down,
                                                                      ckgen_sum, duty_filt_ripple
tree        ckin, dcc, ckgen, div2, latch_mux                         none
==========  ========================================================  ==============================

The following were not run. The decks ``bias.sp``, ``clk.sp``, ``strongarm.sp`` and
``txdrv.sp`` are not benches of the configuration, so ``signoff sim`` cannot run them, and
their blocks are covered above. ``dcc_balance`` prints the same balance step as ``dcc``
and holds a mismatch row at typical. ``tree_states``, ``tree_sweep``, ``lane``, ``duty``,
``power``, ``model``, ``linkruns`` and the presets run simulate the whole lane or the link
model for 20 to 180 minutes each and are not block benches. ``logic`` has no transistor
corner.

Results
~~~~~~~

The table gives the key figures of every run, with the limit where a row holds the
figure and the CPU seconds of each run. A missed row is marked beside its figure. The tree
compares 64 bits at each crossing.

==========  =========================  ============  =============  ==============  =============  ============
Bench       Figure                     Limit         Slow, cold     Fast, hot, low  ss, bcs        ff, wcs
==========  =========================  ============  =============  ==============  =============  ============
predrv      Low level (V)              <= 0.15       0.085          0.121           0.137          0.100
            P drive rise (ps)                        79.2           71.1            68.1           85.5
            Delay (ps)                               162.5          116.5           169.3          117.5
            Supply (mA)                              5.52           6.38            6.22           5.46
            CPU (s)                                  23             17              22             17
dly         Early line, code 1 (ps)                  358.3          239.7           346.9          240.5
            Late line, code 2 (ps)                   696.8          467.2           675.1          467.8
            Gate window, e1 l2 (UI)                  1.102          0.748           1.095          0.749
            Supply (uA)                              3649           4395            3637           4424
            CPU (s)                                  110            97              110            104
txdc        Swing (mVppd)              260 to 340    289.5          330.5           312.8          300.5
            Common mode (V)            0.55 to 0.65  0.5729         0.5716          0.5813         0.5678
            boost0 (dB)                -1 to 1       -0.837         -0.817          -1.090 missed  -0.963
            boost3 (dB)                >= 5          5.685          3.829 missed    5.349          4.211 missed
            Smallest step (dB)         >= 0.5        1.553          1.310           1.566          1.442
            Tail Vds (V)               >= 0.15       0.0427 missed  0.2137          0.1118 missed  0.2328
            Pad edge (ps)              <= 50         31.2           31.0            38.3           32.5
            CPU (s)                                  205            225             204            169
rl          Return loss (dB)           >= 12         17.70          14.54           16.06          15.03
            Lowest impedance (ohm)                   105.3          86.7            86.3           104.4
            CPU (s)                                  4              5               3              5
cmfb_loop   Phase margin (deg)         >= 45         55.1           77.2            83.2           75.8
            DC loop gain (dB)                        51.1           32.4            21.2           34.3
            Loop error (mV)            -5 to 5       3.48           1.71            12.14 missed   -2.10
            Trim gate (V)                            0.638          0.603           0.826          0.510
            CPU (s)                                  14             11              12             15
cmfb_start  Common-mode peak (V)                     0.837          0.761           0.810          0.731
            Settled to 1 mV (ns)                     1527           1185            1577           1669
            CPU (s)                                  72             81              70             98
dcc         Residual (ps)              <= 10         5.03           5.22            9.17           7.25
            Largest step (ps)          <= 20         18.36          13.91           16.41          16.14
            Balance step (ps)          <= 2.5        2.31           1.47            1.64           1.77
            Reach up (ps)              >= 80         132.0          90.6            110.6          106.9
            Reach down (ps)            >= 80         111.3          82.0            94.8           95.2
            Clock sum (ps)             <= 1          0.903          2.484 missed    0.158          2.434 missed
            Filter ripple (ps)         <= 0.5        0.089          0.164           0.026          0.110
            CPU (s)                                  397            392             355            412
tree        Bit errors of 64                         0              0               0              0
            2:1 data to close (ps)                   289.7          463.7           278.3          462.8
            2:1 close to data (ps)                   385.3          262.9           397.3          263.5
            CPU (s)                                  178            172             172            156
==========  =========================  ============  =============  ==============  =============  ============

The 32 runs took 3928 s of CPU in all. The misses are described below. Near their limits
but met are the pre-driver low level at ss, bcs (0.137 V, the highest of any run, against
0.111 V at the slow corner's 125 C point in the pre-driver section), the corrector residual
at ss, bcs (9.17 ps), the reach down at fast, hot, low (82.0 ps) and the clock sum at slow,
cold (0.903 ps).

CMFB trim out of range with bcs passives
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
At ss, bcs the loop error is 12.1 mV against the 5 mV limit. A ``cmfb_loop`` run at the
slow corner's 125 C point, which differs only in its passives, reads 5.8 mV with the trim
gate at 0.70 V and 36.0 dB of DC loop gain. Operating points of both decks, copied with
zero-volt sources in the tail drains, show the cause. The bcs passives raise the main P
tail current from 2.63 mA to 3.13 mA, so the trim device must carry 0.61 mA instead of
0.49 mA while the N tail node falls from 0.245 V to 0.212 V. Its gate rises to 0.83 V
against 0.21 V on its drain, so the trim device runs in triode. The loop error is the gap
between the amplifier's balanced output level (0.48 to 0.66 V over corners, see CMFB loop
with the line attached) and the trim gate, divided by the amplifier gain, and here the gap
grows while the DC loop gain falls to 21.3 dB. Phase margin (83 degrees) and start-up
(0.81 V peak, settled in 1.58 us) are met.

A PMOS-input amplifier (see CMFB amplifier with a PMOS input pair, in the chapter on the
common-mode loop) read 3.44 mV there but was taken out again. Not fixed.

Clock sum at ff and 125 C
~~~~~~~~~~~~~~~~~~~~~~~~~
The clock sum reads 2.48 ps at fast, hot, low and 2.43 ps at ff, wcs against 1 ps, and
0.16 to 0.90 ps at the ss crossings. It lies between 2.1 and 2.5 ps at every code and every
input duty, and adding the two high times cancels the input duty, so the error is the
rise and fall imbalance of the true and complement paths inside ckgen. ckgen has no
passive devices, and the bcs and wcs runs agree within 0.05 ps, so the cause is the ff
transistors at 125 C. A ``dcc`` run at the fast corner's own supply and 125 C (ff, 1.26 V,
bcs) gives 2.28 ps, so the supply moves it little. The ``dcc`` rows carry no temperature
list, so CI holds them at -40 C alone at the fast corner. Which device of the complement
path sets the imbalance was not probed. Not fixed.

Since mended in ckgen (see Output drivers unbalanced at ff and 125 C in chapter 3), after
which the ``dcc`` run at ff, 1.26 V, 125 C, bcs reads 0.691 ps (the fast corner at 125 C),
the fast, hot, low crossing 0.672 ps and ff, wcs 0.717 ps (both on
``benches/crossed.toml``), all on the circuits of commit cd87f4b, which records them.

Corrector reach down at ff and 125 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The reach down is met at every crossing but reads 82.0 ps at fast, hot, low. The same
``dcc`` run at ff, 1.26 V, 125 C with bcs passives misses it at 78.5 ps (reach up
86.6 ps). With wcs passives at ff, 1.14 V, 125 C it is 95.2 ps, so the corner of the ramp
resistors moves the reach by about 13 ps. That point lies inside the specification's
range but outside the locked corners and the four crossings. Not fixed.

Since mended in the corrector (see Reach down at ff and 125 C in chapter 3), after which
the same point reads 81.97 ps (the fast corner at 125 C, on the circuits of commit
cd87f4b).

Known misses at the crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The other misses have causes that are already recorded in these notes.

- Tail headroom reads 0.043 V at slow, cold, a point the row already holds, and 0.112 V at
  ss, bcs. A ``txdc`` run at the slow corner's 125 C point reads 0.106 V, so that locked
  point misses the row as well and the bcs passives move it little (see Tail collapse on
  single bits). Since mended by the tail hold capacitors (see Tail hold across the window
  crossing, under the output stage): the CI run reads 0.162 V at ss, -40 C and 0.173 V at
  ss, 125 C. The crossings with bcs passives were not run again.
- boost0 reads -1.09 dB at ss, bcs against -1.153 dB at the slow corner's 125 C point,
  because the idle emphasis tails charge through the window (see Emphasis tails charged
  through the window at pe_cur 0). The window gates were later held closed at pe_cur 0,
  and the ss, bcs crossing was not run again.
- boost3 reads 3.83 dB at fast, hot, low and 4.21 dB at ff, wcs, with the ``dly`` bench's
  gate window at early 1 and late 2 at 0.75 UI against 1.10 UI at the ss crossings (see Short
  emphasis window at the fast corner). The ``dly`` figures agree within 1 % between the two
  runs, so the 0.38 dB that the wcs passives give comes from the pre-driver, the output
  stage or the bias. That share was not separated further.

The three reference runs named above (``txdc`` and ``cmfb_loop`` at ss, 1.14 V, 125 C,
wcs, and ``dcc`` at ff, 1.26 V, 125 C, bcs) took 210 s, 14 s and 413 s of CPU and are not
part of ``make crossed``.

Second pass with the mended blocks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
``make -j 6 crossed`` was run again after the tail hold capacitors, the pre-driver's new
loads, the rebalanced last serialiser stage and the resized clock generator had gone in
(schematic, all 32 runs, 4602 s of CPU). 28 runs met every row. The next table gives the
figures that moved or miss, one run each.

==============  ============  ===========  ===========  ============  =============
Crossing        Tail Vds (V)  boost0 (dB)  boost3 (dB)  Loop err mV   ckgen sum ps
==============  ============  ===========  ===========  ============  =============
slow, cold      0.162         -0.80        5.63         3.52          0.84
fast, hot, low  0.205         -0.81        **3.91**     1.79          0.67
ss, bcs         0.156         **-1.10**    5.36         **13.47**     0.65
ff, wcs         0.214         -0.95        **4.39**     -2.06         0.71
==============  ============  ===========  ===========  ============  =============

The tail headroom and the clock rows now hold at every crossing, and the tree sent every
bit right at each. The misses are boost_max at both fast crossings and boost_off at ss,
bcs, whose causes are those at the locked corners, and the loop error at ss, bcs, which
grew from 12.1 to 13.5 mV with the pre-driver's new loads. The loop error is held at the
locked corners by its row and at this crossing only by ``make crossed``.

A PMOS-input CMFB amplifier was tried after this pass and taken out again. Its ``cmfb_loop``
runs at the four crossings read +0.47 mV (slow, cold), -0.69 mV (fast, hot, low), +3.44 mV (ss, bcs) and
-1.20 mV (ff, wcs), with 58.4 to 83.3 degrees of phase margin, and ``cmfb_start`` at slow,
cold peaks at 0.909 V. The other benches of ``make crossed`` were not run again with it.

14. Benches
===========

Bench run time
~~~~~~~~~~~~~~
A clean-clone run of every row on 8 cores took about 46 minutes, of which the spec rows
took 2054 s and the planted faults 575 s, nearly all of it the ``model`` bench at the
slow corner for the fault on the bias block's early leg. The cuts below were tried on
the ``txdc``, ``dcc``, ``duty`` and ``model`` benches (schematic, CPU seconds of ngspice
as each bench prints them, two runs sharing the machine). A cut was kept only if every
printed figure stayed within what its measurement resolves, and none was kept.

The next table gives each trial with the bench's CPU before and after it.

============  ===========  ==========  =========  ==========================================
Bench         Corner       Before (s)  After (s)  Trial and outcome
============  ===========  ==========  =========  ==========================================
model         slow         519.1       464.4      Transmitter decks solved by source stepping,
                                                  window offset moved 4.2 ps, not kept
model         typical      598.2       453.1      Same trial, window figures moved 0.0001 UI
txdc          typical      197.0       206.6      Start-up deck solved by source stepping,
              (-40 C)                             no saving inside the transient, not kept
dcc           typical      361.1       347.2      Four clock periods a code instead of five,
              (125 C)                             figures moved 0.001 ps at most
duty          typical      23.4        16.7       Offset deck alone with a 200 ps step ceiling,
                                                  comparator decisions flip, not kept
============  ===========  ==========  =========  ==========================================

The ``model`` run at typical before the trial shared the machine with up to three other
runs, so most of its saving there is load. Source stepping found the operating point of
the ``txdc`` start-up deck in 0.9 s where gmin stepping took 10.5 s, both at the same
node voltages, but only in an operating-point run. With the pads held by ``.ic`` in the
transient both took about 42 s.

With four periods the 32-code table deck alone took 109.1 s against 121.6 s, and the
``dcc`` run at -40 C took 353.0 s against 410.3 s (the earlier run shared the machine
with more runs). The stored waveforms of every code at the four crossed corners and of
the training runs at the three locked corners, cut after four periods, moved the high
times and the ck plus ckb sums by 0.006 ps at most. Three periods put the first,
unsettled pulse into the count, which fails the period check. The code runs of
``benches/clockruns.py`` still use five periods.

The decks of the block runs behind the ``model``, ``linkruns`` and ``lane`` benches now
run four at a time, each ngspice single threaded, and the serialiser run follows the
training in one job because it needs the trained code. The ``model`` bench (schematic)
then printed the same figures and wrote the same waveforms as the serial code, and at the
slow corner on a shared machine it took 326 s of wall time against 566 s for 542 s of
ngspice CPU in both, with the training and serialiser chain setting its length.

Other cuts were ruled out from stored waveforms without a run. The figure of row
common_mode_mismatch (``txdc.vcm_v``) is the worst common mode over the settled runs of
all five ``txdc`` transients, so the sample runs need every transient. In the ``duty``
pattern runs the width difference moves by 0.1 to 0.6 ps when the window starts or ends
a bit pair earlier. The link model's main step at the slow corner still rises by 2.9 mV
from 64 to 96 UI, so the step runs cannot end earlier. Some entries of the serialiser
timing table hold only two edges between 11 and 44 ns, and the same waveform cut at
40 ns moved entries by up to 0.9 ps. Not fixed.

Lane transient cost
~~~~~~~~~~~~~~~~~~~
The lane transient (schematic, 225 bits) is the longest deck of every bench. In
``AALSPUR_WORKERS=2 signoff sim signoff/aalspur.toml lane --corner typical`` at commit
9e7f29c it took 805.2 CPU seconds, 3.579 a bit, on a machine shared with runs of other
checkouts. ngspice's run statistics of that deck put 87 % of the time in loading the
matrix (1696 transistors, 544 of them in the bench's 16 flip-flops) and 7 % in factoring
and solving it with KLU. The operating point, which gmin stepping reaches in 1995
iterations, took 9 %. The transient took 30335 Newton iterations for 6815 accepted and 755
rejected time points, 4.5 iterations a point. Another sparse solver can therefore save
little, and the deck already saves only the seven vectors that the bench reads.

Each trial reran the deck of that run alone with ``ngspice -b``, with one change, and the
figures were recomputed with the bench's own measurement and model functions from the
block responses and serialiser timing that the run saved. The load of the machine fell
from about 22 to about 3 while the trials ran, which moves the CPU time of equal work by
10 to 20 %, so the iteration count is given as well. A change was kept only if the error
count stayed at 0 and the eye height, the eye width and the model agreement moved by no
more than 1 % (the model agreement in points of its own percentage).

The next table gives each trial against the rerun of the unchanged deck, with the figures
it moved at typical.

=========================  ========  ==========  ==================================================
Trial                      CPU (s)   Iterations  Figures and outcome
=========================  ========  ==========  ==================================================
Unchanged deck             808.0     30335       Eye 65.99 mV, 0.594 UI, model agreement 1.05 %
method=gear                > 870     n/a         Stopped at 66 ns of 90 ns after 870 s, not kept
tran 50p (50 ps ceiling)   882.7     31557       1145 rejected points, width 0.582 UI (-2.0 %),
                                                 model agreement 2.13 %, not kept
gminsteps=0                788.1     30485       Operating point in 295 iterations, but a
                                                 different start state, eye 69.16 mV (+4.8 %),
                                                 not kept
abstol=1e-10 vntol=1e-5    768.1     29945       Eye 66.01 mV (+0.04 %), 1.3 % fewer iterations,
                                                 not kept
reltol=2e-3                730.7     25632       Eye 65.79 mV (-0.30 %), 0.595 UI (+0.22 %),
                                                 model agreement 1.14 %, kept
reltol=2e-3 with abstol    663.6     25240       Same figures as reltol alone, 1.5 % fewer
                                                 iterations, not kept
=========================  ========  ==========  ==================================================

The time-step ceiling of 25 ps stays. With a 50 ps ceiling the run rejected more points
and took more iterations, and the eye narrowed by 2 %. Source stepping reaches an
operating point in a sixth of the iterations, but in it the serialiser tree starts in
another state, so the 24 bits ahead of the first word leave the serial net low in place of
high. Through the channel's long tail this start still lowers the far end by about 9 mV
at 30 ns, and it moves the judged eye by 4.8 % (the model's eye, which takes the same bits,
by 2.7 %). The absolute tolerances save too little to carry.

reltol 2e-3 loosens both the Newton test and the truncation error, and the run takes 15 %
fewer iterations and a fifth of the rejected points. It is now set in the lane deck,
which the ``power`` bench shares. Over the ``power`` bench's window the supply energy of
the reltol trial moved from 7.8777 to 7.8782 pJ a bit. The serial crossings of the lane
moved from 6.15 to 6.89 ps rms against the serialiser run's table, which the deck still
solves at reltol 1e-3. The 16 flip-flops that launch the data are a third of the
transistors, but a cheaper launch changes the first stage's data timing (see Lighter
launch of the lane's words, where three were tried and none kept).

The next table gives the lane bench before and after the change (schematic, 225 bits
simulated, 162 judged). The runs after it were ``AALSPUR_WORKERS=1 signoff sim
signoff/aalspur.toml lane --corner typical`` and ``--corner slow`` at commit c35329c, side
by side. Their lane decks were then rerun with ``ngspice -b`` at reltol 1e-3, again the two
corners side by side, so that each corner has a run before the change at the same load
(columns "1e-3").

==========================  ==========  ==========  ==========  ==========  ==========
Figure                      Typical     Typical     Typical     Slow        Slow
                            9e7f29c     c35329c     1e-3        c35329c     1e-3
==========================  ==========  ==========  ==========  ==========  ==========
Errors                      0           0           0           0           0
Eye height (mV)             65.99       65.79       65.99       55.99       55.61
Eye width (UI)              0.594       0.595       0.594       0.594       0.591
Model agreement (%)         1.05        1.14        1.05        11.59       12.37
lane_cpu_s                  805.2       803.6       819.9       732.2       766.1
cpu_s_per_bit               3.579       3.572       3.644       3.254       3.405
==========================  ==========  ==========  ==========  ==========  ==========

At typical the rerun at reltol 1e-3 gave exactly the figures of the run at 9e7f29c. The
bench's own CPU a bit fell by only 2 % at typical and 4 % at slow, because the machine's
load moved between the runs. The two decks of the typical trial were therefore run once
more from the same start, side by side. The deck at reltol 1e-3 took 742.6 s (3.300 a bit)
and the deck at reltol 2e-3 took 635.0 s (2.822 a bit), 14.5 % less, in line with the
iteration count. At slow the change moved the eye height by 0.7 %, the eye width by 0.5 %
and the model agreement from 12.37 to 11.59 %. The lane transient still costs about 2.8
to 3.6 CPU seconds a bit, well above one.

Early steps on a bench of their own
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Rows ``early_step_max`` and ``early_step_min`` read the ``delays`` bench, which runs only
the link model's delay deck (the early and late lines and the window gates at every code,
``linkruns.window_delays``) in about 25 s of CPU a corner. The ``model`` bench now runs only
at the slow corner, where its margin rows stand, and prints its own reading of the same deck.
Project row ``early_step_model`` holds that reading at the slow corner, and the planted
fault ``bias_early_leg`` aims at it, so the fault costs one model run where it cost three.
Both benches run the same deck text, and at the slow corner (commit e8311a4, output stage
extracted) both read 23.03 and 20.73 ps. With the fault's patch the ``delays`` bench read
47.56 and 38.82 ps at the slow corner. The ``model`` bench at slow took 446 s of CPU with
three decks side by side.

The ``delays`` bench also fits each line's delay over its four codes as a fixed part plus a
term over the code's leg current (``aalspur.lines``). The leg currents are those that the
netlist's leg and diode multipliers give from the bias block's 20 uA, so the fit takes no
current from the run. The next table gives the fit at the three corners (typical and slow
from runs at commit e8311a4, fast from the CI run on 8155593, output stage extracted). The window's fixed part is the late line's less the early line's.

=========  ===========  ============  ===========  ============  ============
Corner     Early fixed  Early term    Late fixed   Late term     Window fixed
           (UI)         (UI uA)       (UI)         (UI uA)       (UI)
=========  ===========  ============  ===========  ============  ============
Typical    0.927        3.68          1.592        8.91          0.665
Slow       1.305        3.90          2.252        9.01          0.947
Fast       0.680        3.10          1.160        7.88          0.481
=========  ===========  ============  ===========  ============  ============

The residual of the early line's fit is 0.17 to 0.38 ps rms and that of the late line's 0.4
to 1.1 ps rms. The ratio a and the ideal-driver bound at typical and fast, which the model
bench alone printed, now come from ``make model-corners``. It ran on commit ebf2f47 (model
bench, block runs with the output stage extracted, no lane bits) with the figures below.
The lane bench prints a and the early steps at every corner from its own block runs.

=========  =======  ==============  ==================  =============  ==============
Corner     a        Margin (mV)     Ideal, a = 1 (mV)   Ideal (mV)     Gap (mV)
=========  =======  ==============  ==================  =============  ==============
Typical    1.0496   -39.24          -1.81               +3.15          42.39
Fast       0.9780   -57.17          +2.07               -0.39          56.79
=========  =======  ==============  ==================  =============  ==============

Shared pool of cores
~~~~~~~~~~~~~~~~~~~~
With one deck a bench and a bench a core, the early-leg fault's three model runs took 24
minutes of wall time with five of eight cores idle in the review's CI run, and the flow
ran on one core as the last item.
In sign-off every bench process now takes one lock file of a pool of one file a core
(``build/cores``, ``aalspur.jobs.CorePool``) before it starts, and every further deck that it
runs side by side, and every further thread of the flow, takes another. A process that is
killed gives its locks back. signoff runs as many benches as there are cores, each holds
its own core, and a bench whose neighbours have finished runs its block decks on the cores
that they left. The pre-driver's deck, which signoff ran itself, fell outside the pool, and in
the clean-clone run on 8155593 a sampler of the processes every 5 s saw 9 and 10 ngspice runs
at once for about 20 s, where the planted faults' six pre-driver runs met the model run. The
deck now runs under a command bench (``benches/predrv.py``) with the same figures, and in the
run on ae758c0 the sampler saw at most 8, and at most 4 beside the flow's four threads.

Decks without the uncoupled aggressor lines
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The outer line of each aggressor pair (a1p and a2n) couples to no other line, so the
channel ladder now holds the victim pair and the two lines next to it. The line model and
its Touchstone file keep all six lines, and the six-line and four-line ladders give the
same SDD21 and far-end crosstalk within 1e-4 dB at 1.25 and 2.5 GHz. Each aggressor is
driven on its coupled line alone, with that line's half of the 300 mVppd launch, its own
PRBS15, 60 ps edges and 50 ohm at both ends. The lane bench at typical (commit 4dd9bff, 225
bits simulated, 162 compared, output stage extracted) gave the same figures and the same
time points as before, and the far end moved by at most 0.004 mV. The txdc, model,
cmfb_loop and duty benches also gave unchanged figures.

The next table gives the CPU time of the runs before and after the change. Other
simulations shared the machine, so the lane's figures carry about 10 % of noise.

=======================================  ==========  ==========
Run                                      Before (s)  After (s)
=======================================  ==========  ==========
lane, typical, lane transient            530.3       495.7
lane, typical, response runs             260.9       207.3
txdc, typical, -40 C                     193.4       145.9
model, slow                              357.2       300.7
duty, typical, pattern runs              139.8       150.1
=======================================  ==========  ==========

Lighter launch of the lane's words
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The 16 kit flip-flops that launch the words stay. Three launches that keep the flip-flops'
clock input stage (one m=16 copy, which loads ck_par within 0.15 ps of the 16 cells) were
tried in the lane bench at typical (output stage extracted, 225 bits simulated), and each
moved a lane figure by more than 1 %, as the next table shows. XSPICE flip-flops added 60 %
more time points, so the run took no less CPU. PWL sources timed on the expected ck_par grid
cut the cost of a time point by about a third, but they do not follow ck_par's own edges,
and the serial timing figures moved by 1.5 to 3.3 %.

================================  =========  ==========  =========  =========  ===========
Launch                            Eye (mV)   Width (UI)  Lane mean  Lane max   Time points
                                                         (ps)       (ps)
================================  =========  ==========  =========  =========  ===========
Kit flip-flops                    63.32      0.588       6.73       9.28       6,298
XSPICE d_dff and bridges          65.62      0.608       7.74       9.05       10,058
PWL on the nominal grid           63.16      0.588       6.78       9.59       6,509
PWL with ck_par's 50 ps lag       63.57      0.588       6.83       9.42       6,537
================================  =========  ==========  =========  =========  ===========

txdc run time
~~~~~~~~~~~~~
The ``txdc`` bench was profiled at typical, -40 C at commit 847dc9a (output stage
extracted, every other block schematic), with each deck rerun under ngspice's run
statistics. Matrix loading took about three quarters of the analysis time. The start-up
deck spent 1537 of its 2342 time points in the 6 us of waits, held there by the 4 ns
ceiling, although the pad common mode stays within 1 uV from 3 us on. The operating
points at pe_cur 0, 1 and 2 took 1746 to 2009 iterations of gmin stepping, and every
pe_cur deck ran at its 20 ps ceiling from start to end.

Two cuts were kept. The waits now run in a deck of their own at a 20 ns ceiling, and the
start-up pattern starts from the operating point that their last state guides, at the
4 ns ceiling as before. The bench fails when the pads of that operating point lie more
than 0.1 mV from the end of the waits (24 uV at typical and 15 uV at slow, -40 C). The
held zeros ahead of each emphasis run were cut from 12 bits to 6, and the spread of a
held run is taken over the bits it holds. At typical and slow, -40 C and over mismatch
samples 1 to 8 every printed figure stayed within 0.21 % of the unchanged bench (commit
061fcc1). In the CI run on ae758c0 the pad edge at slow, 125 C read 39.46 ps against 39.1 ps
in the run on 10bd200 (0.9 %), and every other txdc figure was within 0.2 %. Time points fell by 13.5 % and transient iterations by 11.8 %, but the gmin
stepping at pe_cur 0 to 2 now takes 2144 to 2909 iterations for the same operating
points, so the bench's work fell by much less than its time points.

The next table gives the trials that were not kept, at typical, -40 C unless stated.

===================================  =====================================================
Trial                                Outcome
===================================  =====================================================
Start-up in one deck at 20 ns        Steps of up to 5.6 ns where the pattern is read,
                                     swing_settle_pct of mismatch sample 5 moved 1.3 %
Source stepping at pe_cur 0 to 2     531 to 789 iterations, but another operating point
                                     in sample 4 (overshoot0 7.99 to 7.76 %) and failures
                                     on the bias core's PNP in samples 8 and 9
Guides by stop and resume            Operating points in 22 to 27 iterations, but a paused
                                     run prints "simulation interrupted", which the
                                     bench's runner takes as a failure
Nodesets from the pe_cur 0 point     pe_cur 1 and 2 still fell back to gmin stepping
itl1 = 1000                          Gmin stepping still, 2465 to 2646 iterations
Device bypass                        No change, the OSDI models are not bypassed
40 ps ceiling at pe_cur              boost3 -0.46 dB, edge -3.2 ps
Dummy sine and cosine capacitors     400 ps ceiling in the middle of the ones run and the
holding the step near 20 ps          step held near 16.5 ps elsewhere, 113.3 s against
                                     170 s, but edge -3.1 %, overshoot0 -5.0 % and
                                     boost_step_min +1.3 %
XSPICE triangle as a step limiter    Each temporary breakpoint cuts the order and restarts
                                     the step, 2 to 3.3 times the time points
Source stepping in the start-up      199 against 459 iterations, 1.4 s, not worth the risk
                                     at ss, -40 C
===================================  =====================================================

The pe_cur figures depend on the step itself. With a 10 ps ceiling the pe_cur 3 deck
read boost3 5.300 dB against 5.263 dB and overshoot3 8.13 % against 8.49 %, so any
cut that changes the step where the transitions are read moves those figures by more
than 1 %. The 20 ps ceiling stays, with boost3 0.037 dB (0.7 %) below the 10 ps run's
figure, and the 20 ps transients are now most of the bench's work.

Duty and corrector bench cost
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The ``duty`` bench at typical and the ``dcc`` bench at typical and 125 C were profiled on
commit 847dc9a (schematic with the output stage extracted, no mismatch samples), from the
file times of their run folders and from their decks run again with ngspice's run
statistics. Each ``duty`` pattern deck held 1176 transistors and 11334 equations, 6930 of
them from the channel, and ran 12.4 ns (31 bits) at a 10 ps ceiling. All 1434 of its time
points sat at the ceiling with 3.8 Newton iterations a point, and device loading took 71 s
of its 83 s of transient. The ``dcc`` ripple deck held about 290 transistors and ran
121.7 ns at the same ceiling in 14002 points. The width difference of a pattern run at
typical moved by 0.09 to 0.29 ps for each nanosecond that its window was started earlier
than 4 ns, so the window and the length of the runs were left as they are.

The next table gives where the CPU went.

=======================  =======  ===========================================================
Part                     CPU (s)  Content
=======================  =======  ===========================================================
duty, comparator         15.1     Two runs of 1.01 us at a 100 ps ceiling
duty, code table         19.0     Seven codes in two decks
duty, pattern 0x5555     86.5     Rerun alone, parse 4 s, operating point 10 s, transient 83 s
duty, pattern 0xaaaa     91.5     The same deck with the other word
dcc, code table at 50 %  83       32 codes of 4.9 ns, each from its own operating point
dcc, searches            58       17 codes in ten decks at six input duties
dcc, ripple run          107      Clock path and divider chain for ten decisions
=======================  =======  ===========================================================

The pattern runs now hold the tree. On a static word the stages before the last one and
the dividers after the first only hold levels, so sources on s2_0 and s2_1 take their
place and 538 transistors remain. The first divider, the last stage and the filters still
load ck and ckb. ngspice draws mismatch in the order in which it expands the deck, and the
kit's MOS subcircuits hold 24 agauss calls a transistor (four in each of six branches),
all of which draw. Each held transistor is therefore replaced by a resistor that makes the
same 24 calls, and every kept transistor draws what it draws in the whole lane. In a
scratch deck with the typical mismatch models the 1076 printed draws of the kept
transistors all equalled those of the whole lane, where four calls a transistor left 809
of them different. Each run prints the same draws from a deck of the whole lane that stops
before any analysis, and fails when one differs (``lane_draws_compared``). A held pattern
deck takes about 40 s of CPU at typical against about 90 s.

The ``dcc`` searches start from the two codes around the zero of the shifted guide at each
input duty and grow by one code towards the zero while an end of the window reads the
wrong sign. Each round runs the codes of every open duty in one deck, and the bench clock
is altered between duties. At typical and 125 C they measure 13 codes in two decks. The
code table and the searches run four periods a code in place of five, and the ripple run
has a ceiling of 12.5 ps. The ``duty`` bench's code table, which the link model's training
shares, keeps five periods, and its deck is unchanged.

The following table compares the benches before (commit 847dc9a) and after (commits
1ce4881 and 34f652a), each run as ``signoff sim signoff/aalspur.toml BENCH --corner
CORNER -j 1 --samples 0`` with ``--at temp=125`` for ``dcc`` at typical and slow and
``--at temp=-40`` at fast, two single-threaded runs side by side on a shared machine. The
CPU is the user and system time of the whole ``signoff sim``.

=====  ==========================  =======  =======  =============
Bench  Figure                      Before   After    Change
=====  ==========================  =======  =======  =============
duty   width_diff_ps, typical      1.823    1.824    +0.001 ps
duty   width_diff_ps, slow         4.078    4.077    -0.001 ps
duty   width_diff_55_ps, slow      2.047    2.058    +0.011 ps
duty   width_diff_ps, fast         7.413    7.412    -0.001 ps
duty   CPU (s), typical            226.6    131.9    -42 %
duty   CPU (s), slow               180.6    147.7    -18 %
duty   CPU (s), fast               205.5    148.8    -28 %
dcc    dcc_residual_ps, slow       6.698    6.693    -0.005 ps
dcc    ripple (ps), typical        0.2902   0.2915   +0.45 %
dcc    ripple (ps), slow           0.0203   0.0195   -0.0008 ps
dcc    ripple (ps), fast           0.2442   0.2423   -0.78 %
dcc    CPU (s), typical            245.3    174.3    -29 %
dcc    CPU (s), slow               213.6    154.1    -28 %
dcc    CPU (s), fast               205.4    154.7    -25 %
=====  ==========================  =======  =======  =============

Every other printed figure of both benches moved by 0.005 ps or less. The ripple figures
are given to four places from the runs' waveforms. At typical the ripple rose by 0.0013,
0.0026 and 0.0068 ps at 12.5, 15 and 20 ps, and a fit in the square of the step puts the
10 ps run about 0.002 ps from a converged one, so the move at slow lies within what the run
resolves. The slow
``duty`` run after the change shared the machine with more load, since its unchanged
comparator and code table took 18 % more CPU than before, and its pattern runs took 83.5 s
against 131.2 s. The eight ``duty`` mismatch samples at typical read 2.837 to 15.171 ps
with four above 12 ps (12.145, 13.819, 14.992 and 15.171 ps), edge parts of -10.504 to
+12.813 ps and clock parts of -6.693 to +6.248 ps, as in the attempt record Duty filters
held where they train, and took 126 s of CPU a run. The four ``dcc_balance`` samples read
the same steps as before (1.665 to 1.791 ps) in 61 s against 75 s.

The next table gives the trials that were not kept.

===============================  ==========================================================
Trial                            Outcome
===============================  ==========================================================
reltol 2e-3, whole pattern deck  1.6 % fewer iterations
reltol 2e-3, ripple run          3 % fewer iterations, the same ripple
Code table at 12.5 ps            17 % less CPU, ck high times moved by up to 0.36 ps and
                                 sums by 0.23 ps
Ripple run at 15, 20 and 40 ps   Ripple moved by +0.9, +2.3 and +7.2 %
One transient for the table      Codes changed by PWL every five periods, 46 s against
                                 about 62 s, ck moved by up to 0.11 ps after the carry to
                                 code 16
noopiter on the code table       The same high times with 40 % fewer operating-point
                                 iterations, about 2 % of a run
===============================  ==========================================================

The channel is now the largest part of a held pattern deck. Without the two aggressor
lines that couple to nothing (a1p and a2n) a held deck at typical took 26.4 s against
35.8 s and gave the same pad waveform to 0.0 mV, and those lines have since left every deck
(see Decks without the uncoupled aggressor lines). The ripple run is held by its ten
decisions and the code table by every neighbouring code at 50 %, and together they are now
about 85 % of a ``dcc`` run.

Flow threads, clock edges and hold margin
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The flow bench runs the flow on ``FLOW_CORES`` threads (one when unset), and in sign-off
each thread holds a core of the shared pool. The bench was run at one and two threads
(commit 7ad43b8, standard cells with extracted parasitics, no bits simulated). Both runs
wrote the same routed database, checked by the flow's checksum at every step and by byte
comparison of the final DEF, netlist, database and SDC, and on two threads the flow's
steps took 374 s against 646 s on one.

The clock ports now get the divider's 20 to 80 % edges, the thresholds of the kit's
Liberty. ``flow/clock_transition.py`` simulates the divider chain (schematic) with the
lane's latch-mux loads and wire capacitors and the routed ports' own loads (28.0 fF on
ck_par and 91.8 fF on ck_word) at the slow, typical and fast transistor corners. OpenSTA's
``write_sdc``, by which the flow hands the SDC from step to step, drops a port's
``set_input_transition`` without a warning where four different rise, fall, minimum and
maximum values are set. The SDC therefore gives each clock port one maximum and one minimum
value, and the bench fails unless the SDC that the flow hands on still holds both.

A hold repair margin of 0.15 ns was tried and not kept. It left 0.134 ns at the fast
corner after extraction, because the repair sees global-route parasitics. At 0.17 ns the
fast hold slack is 0.165 ns. The Magic-derived minimum, nominal and maximum rule files in
the kit were tried for extraction and not kept. They put 0.46 fF/um of sidewall coupling on
Metal2 at minimum spacing, where the platform's rules put 0.118 fF/um and a parallel-plate
estimate from the kit's process data gives 0.085 fF/um, and with them setup at slow fails
by 0.47 to 1.39 ns. The next table gives the runs (bench ``flow``).

================================  =======  ==========  =========  =====
Change                            Commit   Setup slow  Hold fast  Cells
                                           (ns)        (ns)
================================  =======  ==========  =========  =====
None, 2 threads                   94130e4  1.2037      0.1004     2,789
Clock edges                       9719106  1.3170      0.0999     2,820
Hold margin 0.15 ns (not kept)    f110b24  1.3876      0.1344     2,964
Hold margin 0.17 ns, 1 and 2      7ad43b8  1.2150      0.1650     3,012
threads
================================  =======  ==========  =========  =====



CI run budget
~~~~~~~~~~~~~
The clean-clone CI run on commit ae758c0 took 31 minutes on 8 cores, and its bench runs add up
to 10,787 CPU seconds, against 53 to 83 minutes and about 18,000 s before these changes. The
next table gives where the CPU went, by bench, beside the figures of the review's CI run on
847dc9a (Design review of the architecture, section Review of the drawn lane, E11). The row
figures of the run on ae758c0 equal those of an earlier clean-clone run on 8155593, which took
25 minutes and 8,438 s for the same benches, so the CPU of equal work moved by about a quarter
between the two runs.

=======================  ==========  =========  ===========================================
Bench                    847dc9a     ae758c0    What changed
                         (s)         (s)
=======================  ==========  =========  ===========================================
txdc                     3,800       2,222      Waits in a deck of their own, shorter leads,
                                                uncoupled lines gone
lane                     3,500       2,681      Uncoupled lines gone
duty                     2,900       1,643      Tree before the last stage held by sources
model                    1,200       386        Slow corner only
dcc                      1,100       1,229      Shared search decks, four periods a code
flow                     630         844        Four threads, 0.17 ns of hold margin
lane3g                   450         523
power                    400         427
The rest                 about 300   356        delays added, predrv under a command
Planted faults           about 3,400 476        One model run for the early-leg fault
=======================  ==========  =========  ===========================================

The dcc figure of the run on ae758c0 is above the review's, although the bench did 25 to 29 %
less work a run against its unchanged code at one corner each, and the run on 8155593 put it at
867 s.

15. Output stage layout
=======================

The output stage is drawn by ``layout/txdrv.py`` (``make layout``): the kit's PCells placed and
wired by the script, P tail array above the P switches, the pads' bus on TopMetal1 across the
middle, N switches and the N tail array below, capacitors over the arrays. Figures in this
chapter are from ``signoff run signoff/txdrv.toml`` and ``signoff sim`` runs on this machine
with the extracted stage, as named.

Tail buses short of their columns
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the first drawing the Metal4 tail buses of both channels ran only between the main tail's
columns, which lie nearest the array, so the 1 mA and 2 mA tail columns, further out, never
reached their buses. LVS found tail_ep0, tail_ep1, tail_en0 and tail_en1 each split in two
(the array's units on one side, the switches and hold capacitor on the other). Each bus now
runs out to the outermost tail column on both sides.

Extracted fingers
~~~~~~~~~~~~~~~~~

Magic's extraction writes every finger as a transistor of its own: 1,590 transistors where the
schematic has 63 instances. A 20 ns transient of the stage alone at typical, driven from pulse
sources into 50 ohm per pad, took 9.3 s of CPU on the schematic and 464 s on Magic's netlist.
Parallel fingers that share all four nets and every size are one device with a multiplier, so
``make layout`` merges them (``aalspur.netlist``, known-answer tests in
``tests/test_netlist.py``) and keeps every extracted capacitor. The merged netlist of that
drawing had 87 transistors and took 18.9 s, and both configurations name it as the stage's
extracted netlist; the netlist of the drawing at commit 7481617 has 67. The lane bench at the
slow corner cost 2.68 CPU s a bit on the first drawing (225 bits, run alone) and 3.14 in the CI
run on 7481617 (eight benches side by side), against 2.80 on the schematic in the CI run on
9c5c45b.

Tail-node wiring against the return loss
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A pad sees its bridge's tail node through the switch that is on. In the first drawing the
Metal2 straps of each unit row were 0.4 um apart and every strap ran out to the outermost
column, so tail_mp carried 722 fF of wiring capacitance (241 fF of it to ibp_tx, 178 fF to
tail_ep0), and the ``rl`` bench at the fast corner read 12.28 dB at 125 C against 14.23 dB on
the schematic (limit 12 dB). The tail straps are now 0.3 to 0.4 um wide, 0.8 um or more from
their neighbours, and each strap stops at its own column: tail_mp carried 468 fF, the stage
alone read 13.49 dB (``txdrv_rl``, fast, 125 C) and the ``rl`` bench 12.81 dB at the same
point (``signoff sim signoff/aalspur.toml rl --corner fast``). In the CI run on commit 7481617
(guard rings added, one drain region a pad side) tail_mp carries 473 fF and the two benches read
13.46 and 12.79 dB there. Each pad still carries about 80 fF of its own wiring, most of it the
lateral coupling of the switches' source and drain strips (20 fF to tail_mp, 13 fF to
tail_ep1), against the 30 fF that lane.spice estimated before the stage was drawn. The far-end
eye at the slow corner fell from 55.99 mV (schematic, CI run on 9c5c45b) to 49.91 mV and the
boost at pe_cur 0 moved from -0.46 to -0.22 dB (CI run on 7481617), both within their rows.

Small rule slips
~~~~~~~~~~~~~~~~

The kit's deck found three kinds of slip in the first runs, each mended in the script: the
poly and Metal1 gate bars ended at the outer fingers' edges, so the end contacts stuck out of
them (Cnt.g, M1.c); the Metal3 lines that join the logic's local nets stood 0.2 um apart
(M3.b, 0.21 um); and the supply bus's TopMetal1 stopped short of its own via stacks, leaving a
notch (TM1.b).


Presets on the extracted stage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make presets`` was run again on commit 046a57a (circuits and layout of 7481617), so that the
block runs behind the preset choice hold the extracted output stage. It took 10 min 15 s on
8 cores (44 CPU minutes) and chose the presets that the run on 9e7f29c chose on the schematic:
pe_cur 3, early 0, late 3 for both channels. The 24-inch model margins at typical, slow and fast
moved from -38.5, -28.3 and -54.5 mV to -43.3, -34.5 and -58.5 mV (doc/presets.rst), in line with
the lane's eye, which the extracted pad and tail-node capacitance closes by about 6 mV at the
slow corner.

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
(run ``build/h6/dcc_fast_hot_base``). Probes of every ckgen node at code 16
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
(schematic, one code a deck, five periods, the last two pulses, scratch decks
under ``build/h6/scratch``).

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
onto the carry between codes 15 and 16, a step of 2.54 ps against 2.5 ps (log
``build/h6/keep/trim9_slow.log``, the run folder was not kept). At the slow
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

into ``build/h6/dcc_fast_temps`` and ``build/h6/dcc_slow_temps``, and with one
temperature a run into ``build/h6/dcc_typical_-40`` and
``build/h6/dcc_typical_125``. Every row is met, as the following table shows.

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
of the low band. At the typical corner's own 27 C (``build/h6/dcc_typical_27``) the clock
sum reads 0.569 ps, the residual 5.33 ps and the balance step 1.78 ps, and at
the fast, hot, low crossing (``build/h6/dcc_fast_hot_low``) the clock sum reads
0.672 ps and the reach down 85.8 ps, with every row met at both points. The
``dcc_balance`` row over its four mismatch samples at typical reads 1.67 to
1.79 ps (``build/h6/dcc_balance_mismatch``).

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
crossing. Not fixed: the window gates of an idle bridge must stay off, or the replica must
carry the pad levels at pe_cur 0 (see the attempts on boost_off).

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

Slow release of the steering dummies
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The 8u pull-ups of steer_p took the P dummies off their tails well after the window
gates had opened, so the pad saw a window shorter than the gates'. Widening them to
24u raised boost3 at early 0 and late 3 from 2.84 and 2.48 dB to 3.49 and 3.31 dB at the
fast corner (-40 and 125 C) and from 5.58 and 5.10 dB to 5.69 and 5.51 dB at the slow
corner (``txdc`` bench, schematic, runs ``build/window/base_*`` and
``build/window/steerp_*``). Widening the steer_n pull-downs as well gave 0.3 to 0.5 dB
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
130 bits a pe_cur setting. At the slow corner with the 2.65 mA main current the settled swing is 254.6 mVppd at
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
The waits now run at a 4 ns ceiling, which moved the settled levels by less than
0.02 mV against 1 ns and cut the start-up run from 112 s to 46 s of CPU. One txdc run
takes 230 to 290 s of CPU.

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
edge part of 38.6 ps and a larger difference of 43.0 ps, so the emphasis window takes a
large share. The cause was not probed further. Not fixed.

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
draws its own mismatch from the sample's seed, so the kept code is found on one draw of
the corrector and applied to another. In mismatch sample 1 at typical the clock part of
the width difference was -8.6 ps at a kept code whose table residual was -0.5 ps. The
figure over samples is therefore pessimistic by up to the corrector's mismatch between
two draws. Not fixed.


13. Crossed corners
===================

The locked corners pair ss transistors with wcs passives at 1.14 V and 125 C, and ff
transistors with bcs passives at 1.26 V and -40 C. The specification's supply and
temperature ranges allow the other combinations as well, and the kit's resistor and
capacitor corners vary independently of the transistor corner. Each block's shortest
configured bench was therefore run once at four crossings by ``make crossed``, outside CI.
The target runs ``signoff sim`` on ``benches/crossed.toml``, which includes the sign-off
configuration and adds the two passive corners, and keeps each run in
``build/crossed/CROSSING/BENCH``. Unless a reference run is named, every figure in this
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
(0.81 V peak, settled in 1.58 us) are met. Not fixed.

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
which the ``dcc`` run at ff, 1.26 V, 125 C, bcs reads 0.691 ps (run
``build/h6/dcc_fast_temps``), the fast, hot, low crossing 0.672 ps (run
``build/h6/dcc_fast_hot_low``) and ff, wcs 0.717 ps (run ``build/h6/dcc_ff_wcs``).

Corrector reach down at ff and 125 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The reach down is met at every crossing but reads 82.0 ps at fast, hot, low. The same
``dcc`` run at ff, 1.26 V, 125 C with bcs passives misses it at 78.5 ps (reach up
86.6 ps). With wcs passives at ff, 1.14 V, 125 C it is 95.2 ps, so the corner of the ramp
resistors moves the reach by about 13 ps. That point lies inside the specification's
range but outside the locked corners and the four crossings. Not fixed.

Since mended in the corrector (see Reach down at ff and 125 C in chapter 3), after which
the same point reads 81.97 ps (run ``build/h6/dcc_fast_temps``).

Known misses at the crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The other misses have causes that are already recorded in these notes.

- Tail headroom reads 0.043 V at slow, cold, a point the row already holds, and 0.112 V at
  ss, bcs. A ``txdc`` run at the slow corner's 125 C point reads 0.106 V, so that locked
  point misses the row as well and the bcs passives move it little (see Tail collapse on
  single bits).
- boost0 reads -1.09 dB at ss, bcs against -1.153 dB at the slow corner's 125 C point,
  because the idle emphasis tails charge through the window (see Emphasis tails charged
  through the window at pe_cur 0).
- boost3 reads 3.83 dB at fast, hot, low and 4.21 dB at ff, wcs, with the gate window of
  the preset (early 1, late 2) at 0.75 UI against 1.10 UI at the ss crossings (see Short
  emphasis window at the fast corner). The ``dly`` figures agree within 1 % between the two
  runs, so the 0.38 dB that the wcs passives give comes from the pre-driver, the output
  stage or the bias. That share was not separated further.

The three reference runs named above (``txdc`` and ``cmfb_loop`` at ss, 1.14 V, 125 C,
wcs, and ``dcc`` at ff, 1.26 V, 125 C, bcs) took 210 s, 14 s and 413 s of CPU and are not
part of ``make crossed``.

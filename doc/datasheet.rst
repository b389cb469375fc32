=========================
Aalspur transmitter lane
=========================

1. Design
=========

Aalspur is one 2.5 Gb/s NRZ current-mode transmitter lane in IHP SG13G2 1.2 V CMOS. The logic
takes a 32-bit word at 78.125 MHz and hands 16 bits at 156.25 MHz to a 16:1 tree of CMOS
latch-muxes, clocked from a divide-by-two chain of the 1.25 GHz bench clock after a 5-bit duty
corrector. The serial data passes two complementary current-starved lines, one forming each
pre-driver input, so that every differential edge takes one rising and one falling ramp. It then
drives a resistive-load pre-driver with separate P and N gate drives and a 3 mA push-pull
H-bridge. A second H-bridge of 0, 1, 2 or 3 mA adds pre-emphasis during the
window between an early and a late delayed copy of the data, and is steered into a replica load
while the window is closed. At pe_cur 0 the window gates are held closed. A switched capacitor between the P and N tail nodes of each emphasis
bridge carries its tail current where the windows of a one-bit pulse meet. A five-transistor CMFB amplifier holds the pad common mode at VDD/2,
and an rppd back-termination of 100 ohm differential terminates the pads. The bias block forces
a bandgap voltage across rppd, so the swing tracks only the back-termination.

The bring-up logic releases power-down, waits for the tails and the common-mode loop, searches
the duty code with a StrongARM comparator reading the RC-filtered true and complement clocks
(once with straight and once with swapped inputs, keeping their mean), loads the channel's
pre-emphasis preset and sends PRBS7. The presets come from a peak-distortion link model fed with
block responses taken on transistors at each corner. For the committed preset the model adds the
falling edge's difference from the rising one and the terms of lone ones and zeros, and it places
every serial edge at the time that a block run of the serialiser with the same words gives.

The lane is supplied from one 1.2 V rail (1.14 to 1.26 V) and specified from -40 to 125 C.
The channels are the project's own RLGC models of a 24-inch and an 8-inch FR4 stripline, and no
compliance with a standard is claimed. One aggressor pair runs on each side of the victim at
-30 dB of far-end crosstalk at 1.25 GHz, each a bench driver with its own PRBS15, 60 ps edges
and 50 ohm at both ends. Only the line of each pair next to the victim couples to it, so the
benches simulate that line alone, with its half of the pair's 300 mVppd.

2. Ports
========

The lane's top level (``circuits/lane.spice``, subckt ``lane``) has the ports in the table below.
The logic's ports are those of ``rtl/aalspur_logic.sv``.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Port
     - Direction
     - Function
   * - ``ck_in``
     - in
     - 1.25 GHz bench clock, CMOS levels
   * - ``d0`` to ``d15``
     - in
     - parallel data on ``ck_par``, bit 0 leaves the pad first
   * - ``ck_par``, ``ck_word``
     - out
     - 156.25 MHz and 78.125 MHz clocks of the logic
   * - ``dcc4`` to ``dcc0``
     - in
     - duty-corrector code
   * - ``pe1``, ``pe0``
     - in
     - pre-emphasis current, 0 to 3 mA
   * - ``e1``, ``e0``, ``l1``, ``l0``
     - in
     - early and late delay codes
   * - ``pd``
     - in
     - bias power-down, high to stop the tails, the CMFB amplifier and the delay lines. The
       pre-driver and the clocked blocks keep drawing current.
   * - ``swap``, ``cmp_clk``
     - in
     - comparator input swap and clock
   * - ``cmp_out``
     - out
     - comparator decision, read by the duty search
   * - ``txp``, ``txn``
     - out
     - differential pads
   * - ``vdd``, ``vss``
     - supply
     - 1.2 V and ground

The logic's ports are given in the table below. Every input and output other than the
static codes, ``cmp_out`` and ``rst_n`` is timed against its clock in ``flow/constraint.sdc``.

.. list-table::
   :header-rows: 1
   :widths: 24 12 16 48

   * - Port
     - Direction
     - Clock
     - Function
   * - ``ck_word``, ``ck_par``
     - in
     -
     - 78.125 MHz and 156.25 MHz clocks from the lane's divider chain
   * - ``rst_n``
     - in
     - none
     - reset, low to reset. Asserted at once and released into each clock domain by a
       synchroniser of its own, two clock edges after ``rst_n`` rises
   * - ``reg_address[3:0]``, ``reg_write_data[15:0]``, ``reg_write``
     - in
     - ``ck_word``
     - register port
   * - ``reg_read_data[15:0]``
     - out
     - ``ck_word``
     - register read data
   * - ``user_word[31:0]``
     - in
     - ``ck_word``
     - user data, sent with data select 2 or 3
   * - ``rx_word[31:0]``
     - in
     - ``ck_word``
     - received words for the PRBS checker
   * - ``d[15:0]``
     - out
     - ``ck_par``
     - parallel data to the lane, launched on the rising edge
   * - ``dcc[4:0]``, ``pe_cur[1:0]``, ``early[1:0]``, ``late[1:0]``, ``pd``
     - out
     - static
     - analog codes, held between training steps
   * - ``swap``, ``cmp_clk``
     - out
     - static
     - comparator input swap and clock
   * - ``cmp_out``
     - in
     - none
     - comparator decision, through a two-flop synchroniser

3. Register map
===============

The registers sit on a 16-bit port clocked by ``ck_word``. Read data follows the address by one
cycle. The register map is given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 10 16 56 18

   * - Address
     - Name
     - Fields
     - Reset
   * - 0x0
     - CONTROL
     - [0] bias power-down (see ``pd``), [1] 8-inch channel, [3:2] data (0 PRBS7, 1 PRBS15,
       2 or 3 user word), [4] duty-code override enable, [9:5] override code, [14] clear checker
       (self-clearing), [15] restart (self-clearing)
     - 0, override code 16
   * - 0x1
     - PRESETS
     - [1:0] pe_cur, [3:2] early, [5:4] late. The PRESET state loads the selected channel's
       preset here.
     - 24-inch preset
   * - 0x2
     - BIAS_WAIT
     - wait after power-down release, word-clock cycles
     - 157 (2 us)
   * - 0x3
     - CMFB_WAIT
     - wait for the common mode, word-clock cycles
     - 313 (4 us)
   * - 0x4
     - SETTLE_WAIT
     - wait before each comparator decision, word-clock cycles
     - 96 (1.23 us)
   * - 0x5
     - DUTY_LIMIT
     - time-out of the duty search, word-clock cycles
     - 2500
   * - 0x8
     - STATUS (read)
     - [2:0] state (0 OFF, 1 BIAS, 2 CMFB, 3 DUTY, 4 PRESET, 5 SEND), [3] dcc_timeout,
       [4] straight pass bracketed, [5] swapped pass bracketed, [6] checker lock,
       [12:8] duty code found
     -
   * - 0x9
     - FLIPS (read)
     - [4:0] straight flip code, [12:8] swapped flip code
     -
   * - 0xA
     - ERRORS (read)
     - PRBS checker error count after lock, saturating
     -
   * - 0xB
     - LOSSES (read)
     - lock-lost count
     -

4. Bring-up sequence
====================

The sequencer steps through the states in the table below after reset or restart. Every state
has a time-out in word-clock cycles.

.. list-table::
   :header-rows: 1
   :widths: 14 50 36

   * - State
     - Action
     - Ends when
   * - BIAS
     - power-down released, tails start
     - BIAS_WAIT elapsed
   * - CMFB
     - common mode settles
     - CMFB_WAIT elapsed
   * - DUTY
     - binary search of ``dcc[4:0]`` with straight inputs, then swapped inputs, each decision
       after SETTLE_WAIT. The kept code is the mean of the two flip codes, rounded up.
     - both flip codes found, or DUTY_LIMIT (``dcc_timeout`` set, best code kept)
   * - PRESET
     - pe_cur, early and late of the selected channel loaded
     - one cycle
   * - SEND
     - PRBS7, PRBS15 or user words
     - reset, restart or power-down

The registers take writes from the third rising edge of ``ck_word`` after ``rst_n`` rises,
once the reset synchroniser has let go.

A duty error that the corrector cannot reach (a 35 % bench clock) ends DUTY in the time-out with
``dcc_timeout`` set. With the override enabled, DUTY is skipped and the override code is used.
The PRBS checker locks only on a non-zero word and counts an error for every 64 words without
lock, so a stuck or powered-down lane never reads error-free.

5. Presets
==========

The presets of both channels come from the link model, which takes block responses from
transistor runs (output stage extracted) at the typical, slow and fast corners and keeps the
preset that maximises the
smallest margin over the three corners. They are the register defaults, written into
``rtl/presets_pkg.sv``, and ``doc/presets.rst`` gives the model's window and eye at each corner.
The present presets come from ``make presets`` run on commit 046a57a, whose circuits and
layout are those of 7481617, with the extracted output stage; it chose the same presets as the
run on commit 9e7f29c on the stage's schematic. It was not run again after the CMFB amplifier
was resized, and the ``model`` bench of the CI run reads the committed preset's margins with the
resized amplifier in the results below. The model chose them on step responses alone,
without the falling-edge and lone-bit terms that the ``model`` bench adds for the committed
preset.

The presets and their model margins (margin_mv, margin_ui) at each corner are given in the table
below. They are model figures from block runs with the output stage extracted, with no bits
simulated.

.. list-table::
   :header-rows: 1
   :widths: 12 9 9 9 20 20 20

   * - Channel
     - pe_cur
     - Early
     - Late
     - Typical
     - Slow
     - Fast
   * - 24-inch
     - 3
     - 0
     - 3
     - **-43.3 mV, -0.150 UI**
     - **-34.5 mV, -0.150 UI**
     - **-58.5 mV, -0.150 UI**
   * - 8-inch
     - 3
     - 0
     - 3
     - +167.8 mV, +0.581 UI
     - +133.8 mV, +0.557 UI
     - +179.5 mV, +0.559 UI

The 24-inch eye at 1e-12 is closed in the model at every corner with the best of the 64 presets,
so both of its margins (in bold) miss the specification's 5 mV and 0.1 UI.

6. Results
==========

The figures below come from one ``signoff run signoff/aalspur.toml`` on a clean clone of commit
ae758c0, as CI runs it, except where a row names ``make model-corners`` (run on ebf2f47). Transistor figures tagged *output stage extracted* simulate every block's
schematic (transistor netlists on the kit with estimated wire loads) with the output stage's
extracted netlist (its layout, parallel fingers merged, every extracted capacitor kept); those
tagged *schematic* hold no output stage, and *extracted* is the output stage alone. Model
figures are estimates with no bits of their own. Rows with two temperatures give the range over
-40 C and 125 C at the corner's process and supply. Figures in bold miss their limit and stand
in ``signoff/pending``.

The results at the three corners are given in the table below. The run is ``signoff run
signoff/aalspur.toml`` (benches ``lane``, ``txdc``, ``rl``, ``power``, ``predrv``, ``cmfb_loop``,
``dcc``, ``duty``, ``delays``, ``model``, ``logic``, ``flow`` and ``lane3g``), and for the output stage alone ``signoff run
signoff/txdrv.toml`` of the same CI run.

.. list-table::
   :header-rows: 1
   :widths: 30 13 13 13 13 18

   * - Row
     - Limit
     - Typical
     - Slow
     - Fast
     - Run and bits
   * - PRBS7 errors, 24-inch channel, aggressors at the model's worst phases
     - 0
     - 0
     - 0
     - 0
     - ``lane``, output stage extracted, 225 bits simulated, 162 compared
   * - Far-end eye height
     - >= 35 mV at slow
     - 63.32 mV
     - 50.50 mV
     - 55.21 mV
     - ``lane``, output stage extracted, 162 bits
   * - Far-end eye width at 0 V
     - >= 0.45 UI at slow
     - 0.588 UI
     - 0.572 UI
     - 0.553 UI
     - ``lane``, output stage extracted, 162 bits
   * - Model eye height on the lane's own sequences
     -
     - 64.72 mV
     - 58.01 mV
     - 51.41 mV
     - ``lane``, model
   * - Model against transistor eye height
     - <= 20 %
     - 2.21 %
     - 14.87 %
     - 6.89 %
     - ``lane``, model and output stage extracted
   * - The same with every serial edge on an even and odd grid
     -
     - 7.01 %
     - 28.57 %
     - 1.93 %
     - ``lane``, model and output stage extracted, printed only
   * - Steady pad swing, settled, two temperatures
     - 260 to 340 mVppd
     - 311.5 to 314.2
     - 288.4 to 290.1
     - 335.0 to 337.9
     - ``txdc``, output stage extracted, 228 bits after 6 us of waits
   * - Pad common mode, two temperatures
     - 0.55 to 0.65 V
     - 0.601
     - 0.572 to 0.573
     - 0.627 to 0.628
     - ``txdc``, output stage extracted, same bits
   * - Common mode over 10 mismatch samples
     - 0.55 to 0.65 V
     - 0.597 to 0.603
     -
     -
     - ``txdc``, output stage extracted, seeds 1 to 10
   * - Boost at pe_cur 0, weaker transition, two temperatures
     - -1 to 1 dB
     - -0.17 to -0.14
     - -0.22 to -0.17
     - -0.19 to -0.18
     - ``txdc``, output stage extracted, 108 bits a setting
   * - Boost at pe_cur 3, rising transition, two temperatures
     -
     - 4.85 to 5.31
     - 5.43 to 5.68
     - 3.48 to 3.64
     - ``txdc``, output stage extracted, 124 bits
   * - Boost at pe_cur 3, falling transition, two temperatures
     -
     - 4.74 to 5.26
     - 5.50 to 5.57
     - 3.37 to 3.43
     - ``txdc``, output stage extracted, 124 bits
   * - Boost at pe_cur 3, weaker transition, two temperatures
     - >= 5 dB
     - **4.74** to 5.26
     - 5.43 to 5.50
     - **3.37 to 3.43**
     - ``txdc``, output stage extracted, 124 bits
   * - Smallest boost step, rising and falling steps each
     - >= 0.5 dB
     - 1.44
     - 1.34
     - 0.87
     - ``txdc``, output stage extracted, 108 to 124 bits a setting
   * - Smallest tail Vds over boosted bits, whole bit
     - >= 0.15 V
     - 0.196
     - 0.155
     - 0.235
     - ``txdc``, output stage extracted, 124 bits at pe_cur 3
   * - 20 to 80 % pad edge, no emphasis, 24-inch channel on the pads, two temperatures
     - <= 50 ps at slow
     -
     - 37.3 to 39.5 ps
     -
     - ``txdc``, output stage extracted, 108 bits
   * - Pre-driver low level
     - <= 0.15 V
     - 0.084
     - 0.083
     - 0.092
     - ``predrv``, schematic, 56 bits
   * - Differential return loss to 1.25 GHz, two temperatures
     - >= 12 dB
     - 13.98 to 14.87
     - 15.36 to 16.30
     - 12.79 to 13.25
     - ``rl``, output stage extracted, small-signal, no bits
   * - The same, output stage alone with a 50 ohm port to VDD/2 per pad, two temperatures
     - >= 12 dB
     - 15.00 to 16.30
     - 16.35 to 17.26
     - 13.46 to 14.35
     - ``txdrv_rl`` of ``signoff/txdrv.toml``, extracted, small-signal
   * - Energy per bit at pe_cur 3
     - <= 18 pJ/bit
     - 7.93 (19.8 mW)
     -
     -
     - ``power``, output stage extracted, 127 of 175 bits
   * - Alternate bit widths after correction, 46 % clock
     - <= 12 ps
     - 1.8 ps
     - 4.1 ps
     - 7.4 ps
     - ``duty``, output stage extracted, 62 bits a corner
   * - The same over 8 mismatch samples
     - <= 12 ps
     - **2.8 to 15.2 ps**
     -
     -
     - ``duty``, output stage extracted, 62 bits a sample
   * - Model margin at 1e-12, voltage
     - >= 5 mV at slow
     -
     - **-38.6 mV**
     -
     - ``model``, model from block runs, output stage extracted
   * - Model margin at 1e-12, time
     - >= 0.1 UI at slow
     -
     - **-0.150 UI**
     -
     - ``model``, model from block runs, output stage extracted
   * - Emphasis-to-main ratio a from the step responses
     -
     - 1.050
     - 1.012
     - 0.978
     - ``lane`` at every corner, block runs, output stage extracted
   * - Ideal driver at the corner's own main step, a = 1
     -
     - -1.81 mV, -0.038 UI
     - -5.27 mV, -0.150 UI
     - +2.07 mV, +0.030 UI
     - ``model`` at slow, ``make model-corners`` at typical and fast, model
   * - Ideal driver at the corner's own main step and a
     -
     - +3.15 mV, +0.048 UI
     - -4.18 mV, -0.150 UI
     - -0.39 mV, -0.007 UI
     - ``model`` at slow, ``make model-corners`` at typical and fast, model
   * - Design's loss against that ideal driver
     -
     - 42.4 mV
     - 34.4 mV
     - 56.8 mV
     - ``model`` at slow, ``make model-corners`` at typical and fast, model
   * - Early-code delay steps, smallest to largest
     - 15 to 25 ps
     - 20.3 to 21.5 ps
     - 20.7 to 23.0 ps
     - 17.4 to 18.0 ps
     - ``delays``, output stage extracted (``model`` at slow reads 23.0 ps)
   * - CMFB phase margin with the 24-inch line
     - >= 45 deg
     - 49.5 to 69.9
     - 47.6 to 74.4
     - 55.4 to 68.6
     - ``cmfb_loop``, output stage extracted, small-signal
   * - CMFB loop error
     - -5 to 5 mV
     - -0.07 to 0.47
     - 2.97 to 3.84
     - -3.67 to -2.34
     - ``cmfb_loop``, output stage extracted, operating point
   * - DCC residual at the best code of a sweep, not the trained code, 40 to 60 % input
     - <= 10 ps
     - 4.74 to 6.03
     - 6.43 to 6.69
     - 4.74 to 6.58
     - ``dcc``, schematic, 4 clock periods a code
   * - DCC step where 46 % balances
     - <= 2.5 ps
     - 1.64 to 1.71 (1.67 to 1.79 over 4 samples)
     - 1.94 to 2.03
     - 1.43 to 1.47
     - ``dcc`` and ``dcc_balance``, schematic
   * - Largest DCC step
     - <= 20 ps
     - 15.5 to 16.1
     - 18.6 to 19.4
     - 13.4 to 14.5
     - ``dcc``, schematic
   * - DCC reach up and down
     - >= 80 ps
     - 98.0 to 99.7, 94.9 to 104.0
     - 133.5 to 142.2, 109.5 to 113.7
     - 86.3 to 86.6, 82.0 to 90.3
     - ``dcc``, schematic
   * - ckgen high-time sum error
     - <= 1 ps
     - 0.20 to 0.40
     - 0.67 to 0.84
     - 0.41 to 0.69
     - ``dcc``, schematic
   * - Logic bench failures, 35 % time-out flagged, unknown outputs after reset
     - 0, 1, 0
     - 0 of 44, 1, 0
     -
     -
     - ``logic``, RTL on Icarus
   * - Routed logic, route and antenna violations
     - 0, 0
     - 0, 0
     -
     -
     - ``flow``, stock OpenROAD flow (section 8)
   * - Routed logic, worst setup and hold slack, 5 % derate
     - >= 0 ns
     -
     - 1.215, 0.539 ns
     - 2.441, 0.165 ns
     - ``flow``, Liberty corners, extracted parasitics
   * - PRBS7 errors at 3 Gb/s, stretch, 24-inch channel
     - 0
     - 0
     -
     -
     - ``lane3g``, output stage extracted, 225 bits simulated, 162 compared
   * - Far-end eye at 3 Gb/s, height and width
     -
     - 26.24 mV, 0.400 UI
     -
     -
     - ``lane3g``, output stage extracted, 162 bits

The stretch run at 3 Gb/s takes a 1.5 GHz bench clock through the lane's own divider chain and
the bench's parallel data at 187.5 MHz, with the 24-inch preset, the DCC code that the logic
finds with the 1.25 GHz clock (the duty search's code table and detector model are taken at
1.25 GHz), and both aggressors 0.3 UI after the victim's grid rather than at the model's worst
phases. That code leaves the lane's ck 16.0 ps short of half a period at 1.5 GHz.

The DCC code that the logic found on the detector model with a 50 % bench clock was 6 at every
corner. The search keeps the flip code below the balance, so outside the fine band (codes 8 to 24,
steps of 1.1 to 2.8 ps) the kept code can be up to one coarse step (6 to 19 ps) from it. Code 6
leaves ck 14.1, 11.7 and 11.4 ps short of half a period at 50 % at typical, slow and fast (the
``dcc`` bench's 50 % code table, schematic, 4 clock periods a code, one run at each corner's own
temperature on commit e8f6e49, outside CI), and correction within the duty row's 12 ps is shown
with a 46 % clock only. The lane ran with code 6, the 24-inch preset and each aggressor at the
phase that the model found worst at that corner (0.602, 0.043 and 0.277 UI after a victim edge at
typical, slow and fast). The model's eye places every serial edge at the time that a block run of
the serialiser with the lane's words gives, and the row below it in the table gives the same
comparison with the edges on an even and odd grid, for reference.

7. Output stage layout
======================

The output stage (txdrv: both H-bridges with their tails, the back-termination, the sense
resistors, the emphasis enables and the capacitors) is the lane's one drawn block. The script
``layout/txdrv.py`` places the kit's PCells and draws the wires, and ``make layout`` builds
``build/gds/txdrv.gds`` (never committed). ``signoff run signoff/txdrv.toml`` checks it with the
kit's DRC deck, Magic and Netgen (LVS) and extracts it; its area is 51,013 um2 (signoff's
figure, 177 um by 289 um).

- Each polarity's bias diode, main tail, 1 mA tail and 2 mA tail are 50 uA units of one array,
  placed in point-symmetric pairs about the array's centre with the diode nearest it, inside a
  ring of dummy units and a guard ring; the N array holds the CMFB trim at its centre.
- The sources of every unit are tied by a Metal3 mesh over each column as well as by the
  columns at the array's sides, so the tails see the diode's source voltage (Kelvin
  connection).
- The switches of txp lie left of the axis and those of txn right of it, each bridge in the
  same order outward; the pads' bus is TopMetal1 across the middle, with the back-termination
  across the axis and the sense resistors as mirror images below it.
- Supply and ground wires are sized for 8.5 mA, pad and drain wires for 7.5 mA and the
  termination's heads for 4 mA at 125 C, taking the kit's current densities (given for 105 C)
  at half their value.
- The decoupling and hold capacitors lie over the tail arrays, and the four feedthrough
  cancellation capacitors at both ends of the pads' bus.

Magic writes every finger as a transistor of its own (1,590 of them), so the netlist that the
benches simulate merges parallel fingers that share all four nets and every size into one device
with a multiplier (67 transistors) and keeps every extracted capacitor. Every bench that holds
txdrv simulates that netlist, and ``circuits/lane.spice`` keeps only the wire loads outside the
drawn area.

.. image:: img/layout_txdrv.png

8. Logic implementation
=======================

The logic goes through the kit's stock OpenROAD flow (OpenROAD-flow-scripts, platform
ihp-sg13g2) from synthesis to the routed and filled database by one script, ``flow/run.sh``
(``make flow`` on every core). Synthesis reads the SystemVerilog through the slang front end.
The flow repairs both the slow (1.08 V, 125 C) and the fast (1.32 V, -40 C) Liberty with 0.17 ns
of hold margin (the extracted parasitics take back about 16 ps of what the repair sees after
global routing), builds the clock tree in clusters of eight or fewer under the Liberty's fanout
limit, routes on tracks of the cells' own grid (0.48 um by 0.42 um on Metal1 to Metal5) and fills
without decap cells. Its own LVS step is not run.

The constraints (``flow/constraint.sdc``) are given in the table below. Both clocks come from
the lane's divider chain, so they are synchronous, with ``ck_word`` one divider delay behind the
rising edge of ``ck_par``.

.. list-table::
   :header-rows: 1
   :widths: 32 68

   * - Item
     - Constraint
   * - ``ck_par``, ``ck_word``
     - 6.4 ns and 12.8 ns, rising together, ``ck_word`` with 0.04 to 0.25 ns of source latency
   * - Uncertainty and derate
     - 0.1 ns on both clocks, 5 % on early and late paths
   * - ``ck_word`` as data
     - sampled by the gearbox on the falling edge of ``ck_par``, 0.04 to 0.25 ns after its rising edge
   * - ``d[15:0]``
     - captured by the first 16:8 stage as its latches close on the falling edge of ``ck_par``,
       0.3 ns setup and 0.1 ns hold
   * - Register port, ``user_word``, ``rx_word``
     - 0.4 to 4.0 ns after ``ck_word``, from a ``sg13g2_buf_2``
   * - ``reg_read_data``
     - 4.0 ns setup and 0 ns hold after ``ck_word``
   * - Clock port transitions
     - 20 to 80 % edges of the divider chain with its loads: ``ck_par`` 0.278 / 0.272 ns and
       ``ck_word`` 0.266 / 0.253 ns (rise / fall) at slow, ``ck_par`` 0.142 / 0.143 ns and
       ``ck_word`` 0.131 / 0.128 ns at fast, from ``flow/clock_transition.py``
   * - Static codes, ``swap``, ``cmp_clk``
     - false paths
   * - ``cmp_out``, ``rst_n``
     - false paths, each into its synchroniser

The ``flow`` bench runs the script on ``FLOW_CORES`` threads (one where unset), which give
the same routed database as one thread, then times the routed database with the project's
constraints and the extracted parasitics, one Liberty corner at a time, and checks its
antennas. Every Liberty corner is timed with the same parasitics, one SPEF that OpenRCX
extracts from the routed database with the platform's rule file. The ihp-sg13g2 platform has
no RC corners (its rule file holds one extraction model and its layer settings one set of
values), so the slow and fast figures hold no interconnect spread. The results are given in
the table below (``flow`` in the CI run on commit ae758c0, on four threads, whose figures
``signoff sim signoff/aalspur.toml flow`` runs on one and two threads at 7ad43b8 printed the
same).

.. list-table::
   :header-rows: 1
   :widths: 46 18 36

   * - Figure
     - Limit
     - Routed logic
   * - Detailed-route violations
     - 0
     - 0
   * - Antenna violations
     - 0 nets
     - 0
   * - Worst setup slack, slow, 5 % derate
     - >= 0 ns
     - 1.215 ns
   * - Worst hold slack, slow, 5 % derate
     - >= 0 ns
     - 0.539 ns
   * - Worst setup slack, fast, 5 % derate
     - >= 0 ns
     - 2.441 ns
   * - Worst hold slack, fast, 5 % derate
     - >= 0 ns
     - 0.165 ns
   * - Block outline
     -
     - 344.4 um by 344.4 um (118,591 um2)
   * - Standard-cell area and utilisation
     -
     - 47,338 um2, 50 % of the core
   * - Cells
     -
     - 3,012, of them 319 flip-flops, 103 clock buffers and inverters and 651 timing repair
       buffers
   * - Power at typical, vectorless
     -
     - 13.7 mW

The power figure is OpenSTA's vectorless estimate with the typical Liberty and its default input
activity, so it is an estimate with no simulated activity behind it, and it is not part of the
lane's energy per bit below.

9. Energy
=========

The lane draws 19.8 mW at typical with PRBS7 at pe_cur 3, which is 7.93 pJ/bit, dividers and
clock buffers included (``power``, output stage extracted, 127 of 175 bits, with the committed
24-inch preset and the DCC code that the logic finds on the model at that corner). The emphasis
tails are steered at every bit, so this figure holds at every pattern.

The same run gives the energy of each block from a zero-volt source in each block's supply, in a
copy of the top level that the bench writes for the run. The breakdown is given in the table
below. Each block is charged with the current into its own supply pins, so the pre-driver pays
for the output stage's gate charge, the clock block for charging the duty filters, and the bias
block for the reference currents that it sends to the other blocks.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Block
     - mW
     - pJ/bit
     - Share
   * - Output stage, pads and termination
     - 8.639
     - 3.455
     - 43.6 %
   * - Pre-driver
     - 6.195
     - 2.478
     - 31.3 %
   * - Delay lines and window gates
     - 2.951
     - 1.180
     - 14.9 %
   * - Clock receiver, duty corrector and ckgen
     - 1.178
     - 0.471
     - 5.9 %
   * - Serialiser tree
     - 0.298
     - 0.119
     - 1.5 %
   * - Dividers
     - 0.291
     - 0.116
     - 1.5 %
   * - Bias
     - 0.257
     - 0.103
     - 1.3 %
   * - Common-mode loop
     - 0.015
     - 0.006
     - 0.1 %
   * - Duty detector
     - 0.000
     - 0.000
     - 0.0 %
   * - Lane
     - 19.824
     - 7.929
     - 100 %

10. Plots
=========

The far-end eyes at the typical, slow and fast corners come from the ``lane`` bench of the same
run (output stage extracted, 162 bits each). Each plot is the bench's own ``eye.png`` of that run, reduced to
64 colours.

.. image:: img/eye_typical.png

.. image:: img/eye_slow.png

.. image:: img/eye_fast.png

The margin scan at the slow corner is a model figure, drawn by the ``model`` bench of the same run
(its own ``margins.png``) from block runs with the output stage extracted, with the committed
preset's edge terms and the serialiser's edge timing.

.. image:: img/margin_slow.png

The training trace is the RTL's duty search on Icarus around the detector model at a 46 % clock
(``make logic-plot``).

.. image:: img/training_trace.png

The channel's differential insertion loss and crosstalk come from the channel generator
(``make channel-plot``).

.. image:: img/channel_loss.png

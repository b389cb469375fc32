=========================
Aalspur transmitter lane
=========================

1. Design
=========

Aalspur is one 2.5 Gb/s NRZ current-mode transmitter lane in IHP SG13G2 1.2 V CMOS. The logic
takes a 32-bit word at 78.125 MHz and hands 16 bits at 156.25 MHz to a 16:1 tree of CMOS
latch-muxes, clocked from a divide-by-two chain of the 1.25 GHz bench clock after a 5-bit duty
corrector. The serial data drives a resistive-load pre-driver with separate P and N gate drives
and a 3 mA push-pull H-bridge. A second H-bridge of 0, 1, 2 or 3 mA adds pre-emphasis during the
window between an early and a late delayed copy of the data, and is steered into a replica load
while the window is closed. A five-transistor CMFB amplifier holds the pad common mode at VDD/2,
and an rppd back-termination of 100 ohm differential terminates the pads. The bias block forces
a bandgap voltage across rppd, so the swing tracks only the back-termination.

The bring-up logic releases power-down, waits for the tails and the common-mode loop, searches
the duty code with a StrongARM comparator reading the RC-filtered true and complement clocks
(once with straight and once with swapped inputs, keeping their mean), loads the channel's
pre-emphasis preset and sends PRBS7. The presets come from a peak-distortion link model fed with
block responses taken on transistors at each corner.

The lane is supplied from one 1.2 V rail (1.14 to 1.26 V) and specified from -40 to 125 C.
The channels are the project's own RLGC models of a 24-inch and an 8-inch FR4 stripline, and no
compliance with a standard is claimed.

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
     - power-down, high to power down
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
     - [0] power-down, [1] 8-inch channel, [3:2] data (0 PRBS7, 1 PRBS15, 2 or 3 user word),
       [4] duty-code override enable, [9:5] override code, [14] clear checker (self-clearing),
       [15] restart (self-clearing)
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

A duty error that the corrector cannot reach (a 35 % bench clock) ends DUTY in the time-out with
``dcc_timeout`` set. With the override enabled, DUTY is skipped and the override code is used.
The PRBS checker locks only on a non-zero word and counts an error for every 64 words without
lock, so a stuck or powered-down lane never reads error-free.

5. Presets
==========

The presets of both channels come from the link model (``make presets``), which takes block
responses from schematic runs at the typical, slow and fast corners and keeps the preset that
maximises the smallest margin over the three corners. They are the register defaults, written
into ``rtl/presets_pkg.sv``. The model's figures for each corner are in ``doc/presets.rst``.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 32

   * - Channel
     - pe_cur
     - Early
     - Late
     - Model margins at the slow corner
   * - 24-inch
     - 3
     - 0
     - 3
     - -23.5 mV, -0.150 UI (model)
   * - 8-inch
     - 3
     - 0
     - 3
     - +141.0 mV, +0.629 UI (model)

6. Results
==========

The figures below come from one ``signoff run signoff/aalspur.toml`` on a clean clone, as CI runs
it. Every transistor figure is from the schematic (transistor netlists on the kit with estimated
wire loads, no extraction), and the model figures are estimates with no bits of their own. Rows
with two temperatures give the range over -40 C and 125 C at the corner's process and supply.
Figures in bold miss their limit and stand in ``signoff/pending``.

The results at the three corners are given in the table below. The run is ``signoff run
signoff/aalspur.toml`` (benches ``lane``, ``txdc``, ``rl``, ``power``, ``predrv``, ``cmfb_loop``,
``dcc``, ``duty``, ``model`` and ``logic``).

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
     - ``lane``, schematic, 225 bits simulated, 162 compared
   * - Far-end eye height
     - >= 35 mV at slow
     - 65.08 mV
     - 52.52 mV
     - 62.32 mV
     - ``lane``, schematic, 162 bits
   * - Far-end eye width at 0 V
     - >= 0.45 UI at slow
     - 0.621 UI
     - 0.595 UI
     - 0.608 UI
     - ``lane``, schematic, 162 bits
   * - Model eye height on the lane's own sequences
     -
     - 68.61 mV
     - 72.96 mV
     - 66.00 mV
     - ``lane``, model
   * - Model against transistor eye height
     - <= 20 %
     - 5.43 %
     - **38.92 %**
     - 5.91 %
     - ``lane``, model and schematic
   * - Steady pad swing, settled, two temperatures
     - 260 to 340 mVppd
     - 311.2 to 313.8
     - 287.7 to 289.5
     - 334.7 to 337.7
     - ``txdc``, schematic, 228 bits after 6 us of waits
   * - Pad common mode, two temperatures
     - 0.55 to 0.65 V
     - 0.600 to 0.601
     - 0.573 to 0.575
     - 0.627
     - ``txdc``, schematic, same bits
   * - Common mode over 10 mismatch samples
     - 0.55 to 0.65 V
     - 0.598 to 0.601
     -
     -
     - ``txdc``, schematic, seeds 1 to 10
   * - Boost at pe_cur 0, two temperatures
     - -1 to 1 dB
     - -0.98
     - **-1.15** to -0.84
     - -0.74 to -0.73
     - ``txdc``, schematic, 114 bits a setting
   * - Boost at pe_cur 3, two temperatures
     - >= 5 dB
     - **4.79** to 5.28
     - 5.51 to 5.69
     - **3.31 to 3.49**
     - ``txdc``, schematic, 130 bits
   * - Smallest boost step
     - >= 0.5 dB
     - 1.55
     - 1.55
     - 1.21
     - ``txdc``, schematic, 114 to 130 bits a setting
   * - Smallest tail Vds over boosted bits, whole bit
     - >= 0.15 V
     - 0.206
     - **0.043**
     - 0.263
     - ``txdc``, schematic, 130 bits at pe_cur 3
   * - 20 to 80 % pad edge, no emphasis
     - <= 50 ps at slow
     -
     - 31.2 to 36.7 ps
     -
     - ``txdc``, schematic, 114 bits
   * - Pre-driver low level
     - <= 0.15 V
     - 0.111
     - 0.111
     - 0.120
     - ``predrv``, schematic, 56 bits
   * - Differential return loss to 1.25 GHz
     - >= 12 dB
     - 15.60
     - 16.77
     - 14.32
     - ``rl``, schematic, small-signal, no bits
   * - Energy per bit at pe_cur 3
     - <= 18 pJ/bit
     - 8.36 (20.9 mW)
     -
     -
     - ``power``, schematic, 127 of 175 bits
   * - Alternate bit widths after correction, 46 % clock
     - <= 12 ps
     - **40.8 ps**
     - **54.1 ps**
     - **14.1 ps**
     - ``duty``, schematic, 62 bits a corner
   * - The same over 8 mismatch samples
     - <= 12 ps
     - **4.2 to 75.3 ps**
     -
     -
     - ``duty``, schematic, 62 bits a sample
   * - Model margin at 1e-12, voltage
     - >= 5 mV at slow
     -
     - **-23.5 mV**
     -
     - ``model``, model from schematic block runs
   * - Model margin at 1e-12, time
     - >= 0.1 UI at slow
     -
     - **-0.150 UI**
     -
     - ``model``, model from schematic block runs
   * - CMFB phase margin with the 24-inch line
     - >= 45 deg
     - 56.2 to 71.4
     - 55.1 to 74.2
     - 59.5 to 71.1
     - ``cmfb_loop``, schematic, small-signal
   * - CMFB loop error
     - -5 to 5 mV
     - 0.07 to 0.78
     - 3.48 to **5.82**
     - -3.91 to -3.55
     - ``cmfb_loop``, schematic, operating point
   * - DCC residual after the best code, 40 to 60 % input
     - <= 10 ps
     - 5.89
     - 7.85
     - 4.91
     - ``dcc``, schematic, 5 clock periods a code
   * - DCC step where 46 % balances
     - <= 2.5 ps
     - 1.67 (1.64 to 1.78 over 4 samples)
     - 2.03
     - 1.49
     - ``dcc`` and ``dcc_balance``, schematic
   * - DCC reach up and down
     - >= 80 ps
     - 96.7, 99.2
     - 141.0, 106.7
     - 85.8, 86.9
     - ``dcc``, schematic
   * - ckgen high-time sum error
     - <= 1 ps
     - 0.43
     - 0.18
     - 0.54
     - ``dcc``, schematic
   * - Logic bench failures, 35 % time-out flagged, unknown outputs after reset
     - 0, 1, 0
     - 0 of 44, 1, 0
     -
     -
     - ``logic``, RTL on Icarus

The DCC codes that the logic found on the detector model with a 50 % bench clock were 7 at
typical and 6 at the slow and fast corners. The lane ran with them, the 24-inch preset and each
aggressor at the phase that the model found worst at that corner (0.559, 0.981 and 0.231 UI
after a victim edge at typical, slow and fast).

7. Energy
=========

The lane draws 20.9 mW at typical with PRBS7 at pe_cur 3, which is 8.36 pJ/bit, dividers and
clock buffers included (``power``, schematic, 127 of 175 bits). The emphasis tails are steered
at every bit, so this figure holds at every pattern. The breakdown by block is not measured yet.

8. Plots
========

The far-end eye at the slow corner comes from the ``lane`` bench (schematic, 162 bits).

.. image:: img/eye_slow.png

The margin scan at the slow corner is a model figure, made with ``python -m aalspur.model
build/presets/spec/linkruns/slow/responses_slow_24.npz --preset 3 0 3 --png
doc/img/margin_slow.png`` after ``make presets``.

.. image:: img/margin_slow.png

The training trace is the RTL's duty search on Icarus around the detector model at a 46 % clock
(``make logic-plot``).

.. image:: img/training_trace.png

The channel's differential insertion loss and crosstalk come from the channel generator
(``make channel-plot``).

.. image:: img/channel_loss.png

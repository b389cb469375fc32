==============================
Aalspur design review findings
==============================

1. Findings
===========

The plan was reviewed twice before design work. The first review worked concrete cases through the
plan by hand (R1 to R11). The second review added four cases (S1 to S4) on the slow-corner swing,
the duty corrector's step size, start-up from power-down and the duty bench's pattern. The first
lane on transistors was then reviewed from its netlists, benches and waveforms (L1 to L12), and the
changed plan once more by hand (C1 to C5). Building the logic, the link model and the duty bench
found further faults (B1 to B10), and the crossed corners and the edges of the main path found B11
and B12. The trained lane was then reviewed from its netlists, benches, link model, logic and
pending list, with short runs at one corner each and a recomputed ideal-driver bound (T1 to T13),
and the plan as changed for those findings was reviewed once more by hand (V1 to V5). The lane
with its output stage drawn, its logic routed and its 3 Gb/s bench was reviewed with single-corner
runs of the emphasis window, a mismatch sensitivity deck of the main path, an RC extraction of the
drawn stage and the CPU of a clean-clone CI run (E1 to E12), and the plan as changed for those
findings once more by hand (G1 to G5).

The table below gives each failing case, its severity, the fix taken into the design, and the
test or run that covers it. A run marked *later* comes with a part of the lane that is not built
yet, a fix marked *open* is listed in ``signoff/pending`` under the key or row named beside it,
and *not started* marks a test that comes with an open fix. Figures of R1 to B12 come from
schematic ngspice runs of the bench named beside them. Figures of T1 to T13, V1 to V5, E1 to
E12 and G1 to G5 are those of the review (Design review of the architecture, sections Review of
the trained lane, Review of the changed plan, third, Review of the drawn lane and Review of the
changed plan, fourth), and a figure marked *CI run* is printed by the clean-clone CI run of the
change that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At the slow corner a boosted bit puts each pad 150 mV from 0.57 V, so the bottom tails leave
       saturation and the boost falls short.
     - Serious
     - Tails keep 0.15 V of Vds and switches drop at most 0.27 V at their own 3 mA, at both
       temperature ends.
     - ``txdc`` prints ``tail_vds_min_v`` over boosted bits at every corner and both temperatures
       (row ``tail_headroom``), with ``boost3_db`` beside it.
   * - R2
     - With a supply-derived reference and rppd spread, the swing reaches 343 mVppd at the fast
       corner and 260 mVppd at the slow one.
     - Serious
     - Mirrors within 2 %, swing centred near 300 mVppd and taken after the channel's round trip.
       The bias block now uses a bandgap reference (see S1).
     - Row ``swing`` on ``txdc`` at every corner and both temperatures.
   * - R3
     - A high-time error *e* makes alternate bits differ by 2 *e*, and 7 ps steps at the slow corner
       leave 14 ps of width difference.
     - Serious
     - A non-uniform 5-bit code with fine steps of 3 ps or less, coarse steps to 80 ps.
     - ``dcc`` prints the steps, reach and residual at every corner (rows ``dcc_step``,
       ``dcc_balance_step``, ``dcc_residual``). Row ``duty`` on the duty bench.
   * - R4
     - Summing straight and swapped comparator decisions ties whenever the offset exceeds the input,
       and ngspice never breaks the tie.
     - Serious
     - Find the flip code with straight and with swapped inputs and keep their mean.
     - Cocotb cases with offsets of +-10, +20 and -25 mV on two code tables (row ``logic_bench``)
       and row ``duty_mismatch``.
   * - R5
     - The longest late code gives a window of 1.09 UI at the slow corner, which turns the boost off
       after the next transition of a 1010 pattern.
     - Serious
     - The longest window stays below 0.98 UI at the slow corner with the earliest early code.
     - Delay block bench ``benches/dly.sp`` and the ``model`` bench print every window at each
       corner. Row ``model_margin_time``.
   * - R6
     - Running the sequencer's waits and the duty search on transistors makes a lane run last hours.
     - Serious
     - The lane deck applies static codes and starts from the DC operating point, about 250 bits.
     - ``lane`` prints ``bits_simulated`` and ``cpu_s_per_bit``.
   * - R7
     - The all-zero stream satisfies both PRBS polynomials, so a dead lane reads error-free.
     - Serious
     - The measurement needs one unique, positive correlation peak. The checker in the logic locks
       only on a non-zero word.
     - ``tests/test_measure.py`` (dead, stuck, inverted and random waveforms fail). Cocotb cases of
       stuck-at-0, stuck-at-1, inverted and dying streams at the checker (row ``logic_bench``).
   * - R8
     - The gearbox samples ``ck_word`` on the same ``ck_par`` edge that moves it.
     - Serious
     - Sample ``ck_word`` on the falling edge of ``ck_par``.
     - Cocotb cases with ``ck_word`` lagging ``ck_par`` by 0.2, 1.6 and 3.0 ns (row
       ``logic_bench``). The flow's timing of that path (*later*).
   * - R9
     - A pre-driver low level of 0.35 V leaves the P switch 0.1 V of overdrive and slow edges.
     - Serious
     - The pre-driver swings from VDD to 0.15 V or less.
     - ``benches/predrv.sp`` prints the levels and edges at every corner (row ``predrv_low``), and
       ``txdc`` prints the pad edge (row ``pad_edge`` at the slow corner).
   * - R10
     - Emphasis steps measured with the main bridge idle miss tail compression.
     - Minor
     - Take the emphasis step while the main bridge switches.
     - The ``model`` and ``lane`` benches take the emphasis step from runs with the main bridge
       switching. Row ``model_agreement``.
   * - R11
     - The return-loss budget was set too tight.
     - Minor
     - Up to 800 fF per pad is allowed.
     - Row ``return_loss`` on ``rl``.
   * - S1
     - With the reference taken from VDD, the slow corner gives about 262 mVppd, which still passes
       the swing row but costs the model margins 7 to 8 mV.
     - Serious
     - The bias block forces a bandgap voltage across rppd. Its reference spreads 0.75 % over
       corners, so the swing tracks only the back-termination's 2/(1 + r).
     - Block bench ``benches/bias.sp`` and row ``swing``. The margin table at the slow corner's
       own swing comes with the model (*later*).
   * - S2
     - Transistor-set DCC legs are about twice as fast at the fast corner, so the fine band shrinks
       and a 46 % clock is corrected with a 12 ps error.
     - Serious
     - The DCC legs are starved by a resistor-set current, so the steps vary little over corners;
       fine steps of 3 ps or less over 35 ps at every corner.
     - ``dcc`` prints the steps at every corner and both temperatures (rows ``dcc_step`` and
       ``dcc_balance_step``), and ``dcc_balance`` over mismatch samples at typical only (listed
       as ``dcc_slow_mismatch``). Row ``duty``.
   * - S3
     - No transistor run leaves power-down, so a bias block with a zero-current state or a slow CMFB
       loop would pass every row.
     - Serious
     - The bias block has a start-up circuit that holds until the core carries 60 % of its
       current, after a mismatch sample of the first cut sat in a partly started state.
       ``txdc`` starts in power-down with discharged pads, releases ``pd`` in the run and
       measures only after the sequencer's default waits of 2 us and 4 us.
     - ``txdc`` at every corner and over mismatch samples (rows ``swing``, ``common_mode``,
       ``common_mode_mismatch``), and the bias block bench's start-up run.
   * - S4
     - On a single 1010 phase, clock residual and data-path rise and fall asymmetry can cancel.
     - Serious
     - The duty bench runs 0x55555555 and 0xAAAAAAAA with the same code and reports the larger width
       difference.
     - Row ``duty`` on the duty bench, which prints both words' differences.
   * - L1
     - The swing row read bit 31 of a 32-bit run, where the pad still moves. The settled level at
       the slow corner was 252.3 mVppd at 125 C with the main current cut to 2.65 mA.
     - Serious
     - The swing is the settled level at the end of a 96-bit run whose level moves by less than
       1 % over its last 8 UI, and the main bridge carries 3 mA again (60 P and 50 N tail units).
     - ``txdc`` prints ``swing_mvppd`` with ``swing_settle_pct`` and fails on an unsettled level
       (row ``swing``). ``tests/test_pad.py`` covers the settled-level reader.
   * - L2
     - Boost divided the peak of the first UI by a mean, so row ``boost_off`` measured the edge
       overshoot. Both main N switches were off at the shared gate crossing.
     - Serious
     - One statistic for both levels (centre half of the first UI after a settled run, over the
       settled level), overshoot printed apart, and separate P and N gate drives from the
       pre-driver so that the P gates cross low and the N gates cross high.
     - ``tests/test_pad.py`` (a flat NRZ with a 50 ps spike reads 0 dB, known levels read their
       ratio in both orders) and the ideal-driver case through the channel, which reads -0.64 dB.
       ``benches/predrv.sp`` prints both crossing levels. Row ``boost_off``, met once the window
       gates were held closed at pe_cur 0 (records in ``doc/attempts/boost_off.rst``).
   * - L3
     - Tail headroom was read from 0.2 to 0.8 UI after each transition, outside the crossing.
     - Serious
     - The smallest tail Vds over the whole of every boosted bit, crossing included.
     - Row ``tail_headroom`` on ``txdc`` (see B8 for the emphasis N tails on one-bit runs).
   * - L4
     - With the 24-inch line attached (an 82 pF open stub in common mode) the CMFB loop had 3.8 to
       45 degrees of phase margin and up to 18.3 mV of loop error.
     - Serious
     - A series rppd and cap_cmim at ``vcmfb`` makes the line's capacitance the dominant pole, with
       a longer input pair and a re-centred mirror load.
     - ``cmfb_loop`` (Middlebrook injection at the trim gate, line attached, every corner and both
       temperatures): rows ``cmfb_phase_margin`` and ``cmfb_loop_error``. ``cmfb_start`` shows the
       start-up from power-down.
   * - L5
     - At the fast corner the DCC's fine band reached -32 to +39 ps and the end codes jumped 52 to
       58 ps, so 43 % and 57 % clocks were left with up to 34 ps of width difference.
     - Serious
     - Monotonic code with +-80 ps of reach at every corner, steps of 2.5 ps or less where a 46 %
       clock balances and no step above 20 ps elsewhere.
     - ``dcc`` prints the residual after the best code for 40 to 60 % inputs (row
       ``dcc_residual``), the steps and the reach at every corner and both temperatures, and
       ``dcc_balance`` over mismatch samples.
   * - L6
     - The ck and ckb high times added up to 802.6 ps at the fast corner, an error the balanced
       detector cannot see.
     - Serious
     - ckgen's two paths are matched so the sum stays within 1 ps of the period.
     - Row ``ckgen_sum`` on ``dcc`` at every corner and both temperatures (see B12), and row
       ``duty``.
   * - L7
     - The level, latency, boost, edge, worst-pick, return-loss and energy functions of the benches
       had no tests.
     - Serious
     - They live in ``aalspur/pad.py`` with known-answer tests.
     - ``tests/test_pad.py``, ``tests/test_response.py``, ``tests/test_widths.py``.
   * - L8
     - The aggressors sat at a fixed 0.3 UI offset, near their best-case phase.
     - Minor for the eye rows, serious for the model rows
     - The model sweeps each aggressor's phase over one UI on its own, and the lane runs at the
       worst phases that the model finds at its corner.
     - ``model`` and ``lane`` print ``aggressor1_phase_ui`` and ``aggressor2_phase_ui``.
       ``tests/test_model.py`` finds the worst phase in both orders.
   * - L9
     - The tree was timed from a stand-in clock with lighter loads, and every run forced one
       divider start state.
     - Minor
     - The tree is timed from ckgen with the lane's loads, its slack is found by a delay sweep, and
       it runs from each of the 16 divider start states.
     - ``benches/tree.py`` and the table in ``doc/notes.rst``.
   * - L10
     - The channel's pulse check compared the ladder with a network that wrapped the project's own
       matrix.
     - Minor
     - The check builds the line in scikit-rf's own distributed-line media from the same RLGC.
     - ``tests/test_channel.py`` (pulse within 7.9 % of its peak, see ``channel_sections``).
   * - L11
     - One pre-driver side was always low through about 114 ohm, near 10 mA.
     - Minor
     - The split drives are sized for the edge first, and their load resistors were then raised
       to about 410 and 650 ohm. The pre-driver draws 4.27 to 5.88 mA over the corners against
       its 6 mA budget (``predrv`` bench, schematic, 56 bits, at commit 08c5c4a).
     - ``benches/predrv.sp`` prints the current at every corner. No row holds it.
   * - L12
     - The 2.65 mA main current was a change made to centre an unsettled figure.
     - Serious
     - Withdrawn, see L1. The steered emphasis and the bandgap reference stay.
     - Row ``swing``.
   * - C1
     - A model-row fault planted in txdrv stops working once txdrv is drawn and extracted.
     - Serious
     - The fault that moves a model row is planted in the bias block, which stays schematic.
     - ``[[fault]] bias_early_leg`` (the early line's bias leg cut from 5 to 2 units), caught by
       row ``early_step_max``, the largest step between neighbouring early codes that the
       ``model`` bench prints at every corner (see T7).
   * - C2
     - The drawn stage's own bench has no CMFB loop, so a 2 % tail mismatch drives the pads to a
       rail.
     - Serious
     - The bench holds txdrv alone, each pad loaded by 50 ohm to a VDD/2 source, and those loads
       are the measurement port's reference (V5).
     - Row ``drawn_return_loss`` by bench ``txdrv_rl`` of ``signoff/txdrv.toml`` on the extracted
       stage (*CI run*: 13.46 to 17.26 dB), and ``tests/test_txdrv_rl.py`` (see T6).
   * - C3
     - A truncated mean of two flip codes that differ by an odd count leaves the kept code 1.5
       steps from the balance.
     - Serious
     - The mean is rounded up, so the kept code lies within one step of the balance.
     - Cocotb cases at 46.2 % with +-11 mV and ``[[fault]] logic_truncated_mean`` (row
       ``logic_bench``).
   * - C4
     - A locked row out of reach cannot stand at a release by records alone.
     - Minor
     - Each attempt is recorded under ``doc/attempts/``, and the row stays pending until the
       lock marks it out of reach.
     - ``doc/attempts/``.
   * - C5
     - The output wires were to be sized for too little current.
     - Serious
     - Pad and drain wires carry 7.5 mA at 125 C, and supply and ground wires 8.5 mA (V5).
     - The drawn output stage, ``layout/txdrv.py``, with its wires sized by the kit's current
       densities taken at half their 105 C values (see T11).
   * - B1
     - An ideal current-mode driver at a = 1 with a one-UI window misses both model margins on
       the 24-inch channel (eye 11.5 mV at 1e-12, -2.9 mV and -0.064 UI).
     - Serious
     - None within the specified currents (see T1 and V1). The design's loss against the ideal
       driver is the figure to close.
     - Rows ``model_margin_voltage`` and ``model_margin_time`` (*open*), and the records of
       attempts on those rows.
   * - B2
     - The emphasis current's window is 98 to 199 ps shorter than its gate crossings, so the
       longest window was 0.79 UI at the slow corner.
     - Serious
     - *Open* (listed as ``emphasis_handover``). The handover is to be made inside the final
       stage of pe_gates (T2).
     - ``model`` prints the window of every code pair, ``linkruns`` the window offset.
   * - B3
     - Falling pad edges cross their mid-level late, so 0x55555555 and 0xAAAAAAAA differ by 25 to
       39 ps at the pads, against 4 ps of rise and fall asymmetry in the budget.
     - Serious
     - The last serialiser stage was rebalanced and the main-path delay became two
       complementary starved lines (B11). Row ``duty`` is met at the three corners (6.8, 7.9 and
       8.8 ps in the clean-clone CI run at commit 23d7254). The window's own rise and fall
       difference is listed as ``window_rise_fall``.
     - Row ``duty``, figure ``width_edge_part_ps``.
   * - B4
     - The StrongARM behind the duty filters decided erratically over about 20 mV at the fast
       corner, because its 2u/0.13u tail discharged the pair's drains in a few tens of ps, too
       short an integration for the default solver tolerance.
     - Serious
     - The tail is 0.5u/0.5u, which stretches the integration. Each pass now flips once at every
       corner.
     - The duty bench's comparator run at every corner.
   * - B5
     - A flip code that settles within the filter's residual of its threshold made the straight
       pass disagree with itself, and the search timed out.
     - Serious
     - A pass whose check at a non-zero result code disagrees is kept as bracketed. Codes 0 and 31
       still mean no bracket, so a 35 % clock still ends in the time-out.
     - Three cocotb near-tie cases (row ``logic_bench``) and row ``duty_mismatch``.
   * - B6
     - The measured duty-filter time constant is 184 ns at typical and 228 ns at the slow corner,
       so a 59-cycle wait is short of five time constants.
     - Minor
     - The default wait is 96 word clocks (1.23 us, 5.4 time constants at the slow corner), and
       the search's time-out 2500 cycles.
     - The duty bench prints ``filter_tau_ns``, and a test holds the register default.

   * - B7
     - At the fast corner the window at the pad shrinks to about 0.53 UI at early 0 and late 3,
       so boost at pe_cur 3 falls to 2.5 to 2.8 dB. The early and late lines' delays are mostly
       fixed gate delay and follow the process.
     - Serious
     - *Open*. Faster steering pull-ups gave 3.3 to 3.5 dB. Four matched starved stages in every
       line with a Vgs over rppd bias gave 4.6 dB at the fast corner but lost 2 dB at the slow
       corner, because a starved stage's delay follows its inverter's threshold. A line bias
       locked to the clock period held the window at late 3 to 0.88 to 0.95 UI at block level
       but is not in the transmitter (T3, listed as ``window_lock_integration``). Eight attempts
       and a change of the bench are recorded in the attempts on row boost_max.
     - Row ``boost_max`` on ``txdc`` at every corner and both temperatures.
   * - B8
     - At ss, -40 C, pe_cur 3, the N emphasis tails fall to about 0.04 to 0.10 V in a one-bit
       pulse, where the closing and opening window gates of one bridge cross while the dummies
       are off.
     - Serious
     - Each emphasis bridge has a cap_cmim between its P and N tail nodes, switched in by the
       bridge's enable, which carries the tail current through the gap. The smallest tail Vds is
       0.161 V at ss, -40 C (``doc/attempts/tail_headroom.rst``).
     - Row ``tail_headroom``.

   * - B9
     - With the main bridge back at 3 mA the trim gate sits at 0.70 V at ss, 125 C, near the end
       of the five-transistor amplifier's range, and the loop error reads 5.82 mV against 5 mV.
     - Minor
     - The NMOS pair is now 4u/14u with a 10u/6u mirror load, which keeps the loop slower than
       the PMOS pair that met the row but left unsettled tails in the link model's responses
       at the fast corner. Its tail runs in triode (0.04 to 0.07 V, listed as
       ``cmfb_tail_triode``), and the ss point with bcs passives reads 8.8 mV (listed as
       ``crossed_cmfb_trim``). Six attempts are recorded in the attempts on row
       cmfb_loop_error.
     - Row ``cmfb_loop_error`` on ``cmfb_loop`` (*CI run on 10bd200*: -3.67 to +3.84 mV,
       phase margin 47.6 deg or more; the model bench at fast settles within 0.16 %),
       and ``make crossed`` (that one point only).
   * - B10
     - At the slow corner the model's eye on the lane's own sequences reads 72.96 mV against
       52.52 mV on transistors (38.9 %), while typical and fast agree within 6 %.
     - Serious
     - Two causes were found in the waveforms. A lone bit's second edge loses part of its
       emphasis pulse where the window gates of two edges overlap, so the model now adds a
       falling-edge term and lone-one and lone-zero terms measured at the committed preset. The
       serial edges also move with the data (10 to 16 ps at the slow corner), so the model takes
       each edge's time from a block run of the serialiser with the lane's words.
     - Row ``model_agreement`` on ``lane``, and tests of the terms and the timing table.

   * - B11
     - On 1010 after correction the falling data edge reaches the pads later than the rising
       one, so alternate bits differ by 38 ps at typical and 49 ps at the slow corner. The
       single-ended path from the last serialiser stage to the split makes most of it.
     - Serious
     - The last stage's mux and output driver were rebalanced (the serial net's share fell from
       17 to 23 ps to within 1.4 ps). The main-path delay is now two complementary starved lines,
       one forming dp and one dn, so each differential edge takes one rising and one falling
       ramp. Row ``duty`` is met at the three corners. *Open* for ``duty_mismatch``, where the
       mismatch of the two lines and of the last stage's branches leaves up to 15.2 ps with the
       duty filters held where the search leaves them.
     - Rows ``duty`` and ``duty_mismatch`` on ``duty``.
   * - B12
     - Crossed corners: with ss devices and bcs passives at 1.14 V and 125 C the trim gate sits at
       0.83 V in triode and the loop error reads 12.1 mV (13.5 mV with the later pre-driver
       loads). At ff, 125 C the ck and ckb high times add to 2.3 to 2.5 ps more than the period,
       and the corrector's reach down is 78.5 ps at 1.26 V.
     - Minor
     - See B9 for the loop. In ckgen each output driver rose about 1.5 ps sooner than it fell
       and the two errors added, so the output stage, cross pair and drivers were resized
       together, and the corrector's reach-down leg went from 20 to 22 unit capacitors. Every
       ``dcc`` row now holds at -40 C and 125 C at every corner (sum 0.86 ps at worst, reach down
       82.0 ps at ff, 1.26 V, 125 C).
     - ``make crossed`` (outside CI), and the ``dcc`` rows at both temperatures in CI.
   * - T1
     - The ideal-driver bound of B1 was taken at a = 1 and at the 3 mA driver's main level (-2.9 mV
       and -0.064 UI, recomputed -3.3 mV and -0.073 UI). The slow corner's own steps give an
       emphasis-to-main ratio a of 1.09 (E/M 0.546), at which an ideal driver with a one-UI window
       gives +6.3 mV and +0.085 UI, and its main step (261.74 mV) is about 10 % below the 3 mA
       driver's.
     - Serious
     - ``model`` prints ``a_ratio`` and the ideal-driver margins at its corner's own main step, at
       a = 1 (``margin_ideal_a1_mv``, ``margin_ideal_a1_ui``) and at the measured a
       (``margin_ideal_mv``, ``margin_ideal_ui``), with ``ideal_gap_mv`` beside ``margin_mv`` and
       ``margin_ui``. The attempts on the model rows are recorded one to a file.
     - ``model`` at every corner (*CI run*: at the slow corner a = 1.09, the ideal driver -5.32 mV
       at a = 1 and +3.37 mV at a = 1.09, the design -34.4 mV, a loss of 37.7 mV). Known-answer
       tests in ``tests/test_model.py`` (a -V to +V main step and a 0 to V emphasis step read
       a = 1.00).
   * - T2
     - At the committed preset (slow, pe_cur 3, early 0, late 3) the model sits 40.7 mV below the
       ideal driver. The pad window is 0.815 UI against a gate window near one UI, because the
       dummies hand the tail back 98 to 199 ps after the gates (12.9 mV). The step shapes cost
       10.6 mV, the serialiser's history 6.3 mV (T10), the lone bit's edge terms 5.9 mV and the
       parity of the serial edges 5.0 mV.
     - Serious
     - *Open*, once the whole specification is built. The handover is made inside the final
       stage of pe_gates, make before break by a few picoseconds with skewed drivers (the P pair
       crossing below about 0.3 V, the N pair above about 0.85 V), T10 is fixed, and the duty is
       detected on the last stage's own branches or a replica of them (listed as
       ``emphasis_handover``).
     - *Not started*. The model margins and ``ideal_gap_mv`` at the slow corner (rows
       ``model_margin_voltage`` and ``model_margin_time``, *open*).
   * - T3
     - The delay-locked bias holds the line window at 0.88 to 0.95 UI, but the 98 to 199 ps
       handover stays outside the loop. Integrated as it stands it shortens the slow corner's
       window from 0.981 to 0.949 UI (margin -37.0 mV against -34.4 mV), starves the early line
       to 6 to 7 uA at the fast corner, and adds 0.51 to 0.58 mA and a ck2 load.
     - Serious
     - *Open* (listed as ``window_lock_integration``). The handover comes first (T2). A locked
       bias, if still needed, locks a replica that includes pe_gates and a switch-and-dummy
       pair, with the main-path lines on the same bias.
     - *Not started*. Row ``boost_max`` (*open*).
   * - T4
     - Boost was the mean of the rising and falling transitions, and the falling one is weaker at
       every setting (3.57 and 3.33 dB at ff, -40 C, pe_cur 3, printed as 3.45 dB).
     - Serious
     - ``txdc`` prints the boost of each transition, and the rows and the steps take the weaker
       one.
     - Rows ``boost_off``, ``boost_max`` and ``boost_monotonic`` on ``txdc`` (*CI run*: boost3
       3.31 to 3.33 dB at fast and 4.76 dB at typical 125 C on the falling transition, so
       ``boost_max`` stays *open*; ``boost_off`` and ``boost_monotonic`` met).
       Known-answer tests in ``tests/test_pad.py`` with unequal rise and fall, in both orders.
   * - T5
     - The register defaults and the 8-inch figures came from a preset run made before the last
       serialiser stage was rebalanced, the main path became two complementary lines and the
       window gates were held closed at pe_cur 0, and no pending row said so.
     - Serious
     - The presets are run again on the present circuits at three corners (``make presets``),
       and the package and the datasheet name that run by command and commit.
     - The preset run (``make presets``), named by command and commit in the package and the
       datasheet.
   * - T6
     - The locked row of the drawn stage (``signoff/txdrv.limits.toml``) was included by no
       configuration, so it was neither run nor pending.
     - Serious
     - ``signoff/txdrv.toml`` includes it, with bench ``txdrv_rl`` on the schematic and the
       output stage's layout empty until drawn. The 50 ohm pad loads are the measurement port's
       reference (C2, V5).
     - Bench ``txdrv_rl`` on the extracted stage (*CI run*: 13.46 to 17.26 dB; 15.04 to 18.75 dB
       on the schematic before it was drawn) and the known-answer test ``tests/test_txdrv_rl.py``.
       ``signoff run signoff/txdrv.toml`` passes drc, lvs, pex, the row and the layout fault.
   * - T7
     - Fault ``bias_early_leg`` aimed at ``model_margin_voltage``, which fails without it, so it
       caught nothing. The patch works (at typical the early code 0 delay moves from 253.7 to
       317.3 ps).
     - Serious
     - ``model`` prints ``early_step_max_ps`` and ``early_step_min_ps``, held by rows
       ``early_step_max`` and ``early_step_min`` (20 +- 5 ps) at every corner, and the fault aims
       at ``early_step_max`` (17.5 to 22.3 ps at the largest step today, 39.0 ps with the fault).
     - Rows ``early_step_max`` and ``early_step_min`` on ``model`` at every corner and
       ``[[fault]] bias_early_leg`` (*CI run*: 17.8 to 22.7 ps at the largest step and 16.6 to
       20.7 ps at the smallest, and the fault caught at 31.8 to 45.1 ps).
   * - T8
     - Each lane and model bench ran four block decks at once while signoff ran benches side by
       side, so the load reached 20 to 23 on 8 cores and the clean-clone runs took 39 to 46
       minutes against 30. The model fault's rerun at three corners took most of the 575 s of the
       fault phase.
     - Serious for the landing
     - Benches run their block decks ``AALSPUR_WORKERS`` at a time, and ``make`` runs signoff
       with ``-j`` set so that the product stays within the core count. The model fault aims at
       a short row (T7).
     - The clean-clone CI run (*CI run*: 62 minutes on 8 cores with 8 benches of one deck each,
       the faults 20 minutes of it). The 30-minute aim is missed (listed as ``ci_time``).
   * - T9
     - Over the 8 samples the edge part of the duty spans -10.8 to +9.2 ps. By the kit's Pelgrom
       figures the main-path lines give about 5.4 ps sigma of width (2.8 ps from the N starving
       source, 1.1 ps from the P source, 1.2 ps a ramp from the restoring inverter), and the last
       stage's select devices 1 to 1.5 ps.
     - Serious for ``duty_mismatch``
     - *Open*, once the whole specification is built. Starving sources at L = 1 um with the same
       width, and a 3u/6u restoring inverter in place of the MOS ramp loads, then the 8 samples
       again.
     - *Not started*. Row ``duty_mismatch`` (*open*, 2.8 to 15.2 ps over the samples after the
       bench's correction of its filter start, *signoff sim at typical on aa14a92*).
   * - T10
     - Edges of the last serialiser stage in the same direction after a changed input are 10 to
       16 ps late at the slow corner, 4.7 to 8.0 ps at typical and 3.5 to 7.7 ps at fast. It
       persists at fast with 380 ps of setup to spare, so the nodes between the data and select
       devices likely hold the level of bit k-2.
     - Minor at 2.5 Gb/s, serious for the model rows
     - *Open* (listed as ``serial_edge_history``). The probe found the node between the off
       data device and its select device holding bit k-2's level, so the edge shares its charge
       with the output: 19 ps on rising and 12.4 ps on falling edges at the slow corner with the
       doubled data devices. A reset device on each inner node leaves 0.7 ps but moves the
       stage's rise and fall balance by up to 6.5 ps, so it waits for the stage's drivers to be
       set again. A reordered stack moves the memory to the waiting branch.
     - Design notes, Data history at the last stage (scratch decks at the slow corner). Rows
       ``model_margin_voltage`` and ``model_margin_time`` (*open*).
   * - T11
     - The output stage's drawing needs more than its netlist says: matching across three tail
       arrays fed by one diode, source drop (1 mV is about 2 % of tail current at L = 1 um), and
       wire currents above those of C5.
     - Serious for the layout
     - The drawn stage follows the plan's output stage: supply and ground wires for 8.5 mA, pad
       and drain wires for 7.5 mA and the termination's heads for 4 mA at 125 C, one
       common-centroid array per polarity holding its diode and three tails, and Kelvin-connected
       sources. lane.spice then drops ``cw_txp`` and ``cw_txn`` and keeps only the wire loads
       outside the drawn area, and the neutralising capacitors are tuned again on the extracted
       stage.
     - The output stage's layout, ``layout/txdrv.py`` (*CI run*: drc, lvs and pex pass; prbs_corners,
       eye_height, eye_width and return_loss met on the extracted stage). On it the boost at
       pe_cur 0 reads -0.22 to -0.14 dB over the corners (-0.46 to -0.42 dB on the schematic)
       with the capacitors unchanged, so they were not retuned. The tails of each polarity sit
       in one point-symmetric array with the diode nearest its centre, and a Metal3 mesh ties
       every unit's source (design notes, Output stage layout).
   * - T12
     - Attempt records cited about 40 run folders under ``build/``, this table named pending
       items that no longer existed (``dcc_steps``, ``predrv_current``), B7 counted six attempts
       where the record has seven, and B3 was shown open though row ``duty`` is met. The power
       and rl benches used stale codes (DCC 7, early 1, late 2, aggressors at 0.3 UI).
     - Minor
     - Records name the command and the commit of each run, the table follows the pending list,
       and ``power`` and ``rl`` read the preset package.
     - The attempt records and this table (S2, L11, B3, B7). Benches ``power`` and ``rl``
       (*CI run*: 7.88 pJ/bit with DCC code 6 and the 3/0/3 preset, return loss 14.23 dB or
       more).
   * - T13
     - The stock front end stops at the RTL's package, and the stock constraints (one clock, 20 %
       I/O delays) do not fit the logic's clocks and paths. The RTL itself synthesises cleanly
       (about 2,000 cells, 315 flip-flops, no latch).
     - Minor
     - The flow (``flow/run.sh``) sets the slang front end and its own constraints: ck_par at
       6.4 ns and ck_word at 12.8 ns, synchronous with the divider delay as latency, the ck_word
       sample on the falling edge of ck_par timed, d[15:0] with the first stage's setup and a hold
       minimum, the static codes and ``cmp_out`` as false paths, and ``rst_n`` released into each
       clock domain through its own synchroniser (``rtl/reset_sync.sv``, added for this).
     - Bench ``flow``, rows ``flow_route``, ``flow_antenna``, ``flow_setup_slow``,
       ``flow_hold_slow``, ``flow_setup_fast`` and ``flow_hold_fast`` (*CI run on 10bd200*:
       0 route and 0 antenna violations, setup 1.204 and 2.490 ns, hold 0.348 and 0.100 ns at
       slow and fast, 2,789 cells).
   * - V1
     - Interpolating the bounds (a = 1, 1.09 and 1.2 give -3.3, +6.3 and +17.9 mV) puts 5 mV at
       a >= 1.08 and 0.1 UI at a >= 1.11, that is 3.24 to 3.32 mA of emphasis over a 3 mA main,
       against the specified 0 to 3 mA and a <= 1.04 with the plan's +-2 % mirrors. The bound
       also used the 3 mA driver's main level.
     - Serious
     - None within the specified currents. Both model rows stay printed as unmet with their best
       figures, the bound and the attempts are recorded one to a file, and the design's loss
       against the bound (``ideal_gap_mv``, 40.7 mV at the slow corner in the review) is tracked.
     - As T1. The records of attempts on rows ``model_margin_voltage`` and
       ``model_margin_time``.
   * - V2
     - Exact complements from one stage cross near 0.57 V at 1.14 V, so with the P tail node at
       its 0.99 V limit the switch and the dummy each get at most 0.42 V of source-gate voltage,
       and the tail falls to 0.04 to 0.07 V of Vds at every window edge.
     - Serious
     - *Open* with T2 (listed as ``emphasis_handover``). The handover is made before break
       inside the final stage with skewed drivers and a few picoseconds of overlap, and ``txdc``
       prints the tail Vds on a lone bit at ss, -40 C with that fix.
     - *Not started*. Row ``tail_headroom``.
   * - V3
     - The ratio a fails today without the fault and does not move with the early line's slip,
       and the early steps had no tolerance in the plan, so any limit between 22.3 and 39.0 ps
       would have been chosen after the fact.
     - Serious
     - The plan states the early codes' steps as 20 +- 5 ps at every corner, and the fault aims
       at that figure as ``model`` prints it (T7).
     - As T7.
   * - V4
     - The benches' recorded CPU adds up to about 13,000 s (lane 3,300, model 1,450, txdc with
       samples 2,600, dcc 2,200, duty with samples 2,400, the rest 1,000), 27 minutes of eight
       busy cores before faults, tests and set-up. The lane transient costs 2.2 to 3.7 CPU s a
       bit against the plan's 1.
     - Serious for the landing
     - The cap of T8 removes contention. The lane transient's CPU a bit is the lever (solver
       options, time step, device count), with its figures shown unchanged at one corner, and the
       result is recorded in the README and in the design notes (Benches).
     - The clean-clone CI run (*CI run*: the lane transient at 2.8 to 3.3 CPU s a bit after the
       solver tolerance was relaxed, see the design notes, Benches). Listed as ``ci_time``.
   * - V5
     - The supply entry carries 8.1 to 8.3 mA (6.97 mA of tails at bcs and 125 C with +2 %
       mirrors, and 1.15 mA in the steering replica divider), ground the same, and the
       termination 3.6 mA on a boosted bit. PMOS and NMOS tails cannot be interdigitated. Across
       the pads the 50 ohm loads of the stage's own bench read 9.5 dB of return loss on their own.
     - Serious for the layout
     - The wire currents and the common-centroid arrays of T11. Bench ``txdrv_rl`` takes its
       50 ohm pad loads as the measurement port's reference (T6).
     - The output stage's layout, ``layout/txdrv.py``, and bench ``txdrv_rl`` on it (*CI run*:
       13.46 to 17.26 dB).
   * - E1
     - Under the row's centre-half reading boost3 follows the pad window's close after the UI
       boundary. At ff, -40 C a 0.53 UI window gives 3.4 dB where 0.71 UI is needed for 5 dB, and
       only the 21 ps closing lead of the 67 ps handover counts, so make-before-break alone gives
       about 4.0 to 4.4 dB. The gate window spreads 1.57 times from fast (0.73 UI) to slow
       (1.14 UI) on the fixed bias.
     - Serious
     - *Later*. The handover made before break inside pe_gates' final stage, the drive lines
       shielded (E4) and the late line locked to the clock, for 0.80 to 0.90 UI of pad window at
       every corner and at most 0.95 UI at ss, -40 C (listed as ``aalspur:spec:boost_max`` and
       ``emphasis_handover``).
     - *Later*, with the rebuilt delay lines and the lock. Row ``boost_max`` on the weaker
       transition at every corner and both temperature ends, ``window_align`` at three corners.
   * - E2
     - The recorded lock also drives the early line's bias and would give it 6 to 7 uA at ff, so
       the early-code steps (17.4 to 18.0 ps) would grow to about 45 to 50 ps.
     - Serious
     - *Later*. The lock drives the late line only, on a replica of an early-0 line, a late-3
       line and one window gate with its switch load, locked near 0.85 UI of gate window. The
       early line and the main-path lines stay on the bias block (listed as
       ``window_lock_integration``).
     - *Later*, with the lock. Rows ``early_step_max`` and ``early_step_min`` on ``delays`` at
       every corner, a lock bench printing the locked window and lock time at three corners.
   * - E3
     - A lock settling of 0.2 to 0.3 us at each of about 20 bench points that hold tx, 250 to
       350 CPU s each, would add 11 to 15 minutes to CI.
     - Serious for CI
     - *Later*. Each bench first runs a short deck of the lock and its replica alone and starts
       its own decks from that settled state (see G3).
     - *Later*, with the lock. Each bench prints the control node's drift over its run, held by
       a row of the project's own.
   * - E4
     - With make-before-break, g_nn and steer_n switch in opposite directions at the same moment
       on neighbouring Metal2 lines 0.7 um apart (10 to 11 fF), and the g_np to gnn and g_nn to
       steer_n pairs already cost about 20 ps on the falling edge at typical.
     - Serious for E1
     - *Later*. A supply shield between each window gate line and its steering line and between
       g_np and gnn, in the same change as the handover, and no wider drivers (listed as
       ``pe_gates_alignment``).
     - *Later*, with the redrawn output stage. ``window_align`` at three corners.
   * - E5
     - Behind the source's 50 ohm, the bench's sg13g2_buf_4 puts the falling serial edge 10.2 ps
       (ff) and 14.4 ps (tt, 125 C) early against the rising-edge grid in ``txdc`` and
       ``window_align``, so 0.1 to 0.2 dB of the falling transition's deficit is the bench's.
     - Minor
     - *Later*. The source is skewed so that both buffered edges land on the grid.
     - *Later*. ``txdc`` prints both edges' offsets from the grid.
   * - E6
     - The alternate-width spread splits into a clock part (3.0 ps sigma) and an edge part
       (8.6 ps sigma), both arising after ck and ckb where the loop cannot see them: main-path
       lines 6.96 ps, last stage's driver 3.34 ps, its select stacks 2.72 ps in each part,
       replica input split 1.93 ps, pre-driver 1.51 ps. T9's sizing alone leaves a worst of eight
       near 15 ps.
     - Serious
     - *Later*. The main-path lines rebuilt in the early line's structure and sized by area, the
       last stage's driver fed by fast edges, its P select at L = 0.2 um and 1.6 times the width,
       its N select at four times the area, ckgen retuned (listed as
       ``aalspur:spec:duty_mismatch``).
     - *Later*. A sensitivity deck of the path at typical printing both sigmas, rows of the
       project's own, row ``duty_mismatch`` over its eight samples.
   * - E7
     - The four 0.3 um reset devices that remove the last stage's bit k-2 history make every 1010
       edge 11 to 15 ps later at slow and move rise less fall to 6.5 ps in branch A and 1.3 ps in
       B, against 2.3 and -2.4 ps now.
     - Serious for the model rows
     - *Later*. Reset both branches alike and retune the driver ratio at three corners (listed
       as ``serial_edge_history``).
     - *Later*. The serialiser table's history figures, duty at three corners and eight samples,
       the model margin's gap to the ideal bound.
   * - E8
     - The N switch and dummy finger strips are 0.21 um of Metal1 with four Via1 cuts, and
       dummy0_n's one drain strip carries its whole 1 mA tail (1.2 mA at bcs): 0.30 mA a cut
       against the script's 0.2 mA, and 0.62 to 0.70 mA along the Metal1 against 0.18 mA at half
       the kit's 105 C density. DRC checks no current density.
     - Serious for the layout
     - *Later*. More and shorter N fingers or Metal2 and Via1 along each strip, and the layout
       script checks the current of every strip and via against its density table.
     - *Later*, with the redrawn output stage. That check with a known case, then DRC, LVS and
       the rows on the new extraction.
   * - E9
     - An RC extraction of the drawn stage with a DC solve gives 3.3 to 13.2 ohm from the tail
       drains to the switch sources, 12 to 20 mV at 125 C, against a tail headroom of 0.155 V at
       slow and a 0.15 V limit. The gate lines carry 10.6 to 33.7 ohm and differ between txp and
       txn.
     - Serious for row ``tail_headroom``
     - *Later*. Tail straps, columns and buses widened to at most 3 mV of drop at 125 C, with low
       capacitance to the tail nodes, and the gate ports fed from the axis.
     - *Later*. A make target, outside CI, that extracts the stage with resistance and prints
       each tail's drop and Vds in the boosted state at slow and fast and both temperature ends.
       Row ``tail_headroom``, ``rl`` at fast.
   * - E10
     - The devices tied to the pads have no guard rings, and the emphasis-enable logic sits
       18 um from emph1_pp with no ring between them. The kit's DRC deck skips latch-up checks by
       default.
     - Serious for tape-out
     - *Later*. A p+ ring on vss round the N row, an n+ ring on vdd round the P row, and a ring
       pair between the rows and round the enable logic.
     - *Later*, with the redrawn output stage. DRC, LVS, ``return_loss`` and the output stage's
       own row on the new extraction.
   * - E11
     - A clean-clone CI run costs about 18,000 CPU s of bench runs (txdc 3,800, lane 3,500,
       duty 2,900, model 1,200 and about 3,400 more in the faults, dcc 1,100) and 53 to 83
       minutes on 8 cores, so a 2-core machine would pass the 120-minute limit. The early-leg
       fault reruns the model bench at three corners, the flow runs on one core as the last
       item, two aggressor lines that couple to nothing are simulated in every channel deck, and
       the bench's 16 launch flip-flops are a third of the lane deck's transistors.
     - Serious for the landing
     - Bench ``delays`` runs the early and late lines alone at every corner for rows
       ``early_step_max`` and ``early_step_min``, the model bench runs at the slow corner only,
       and the fault aims at its own reading there (G5). Every bench process and every deck or
       flow thread it starts holds one core of a shared pool, so signoff runs a bench a core and
       a bench left alone takes the free cores. The aggressor lines a1p and a2n left every deck,
       txdc's waits run in a deck of their own at a 20 ns ceiling, duty's pattern runs hold
       the tree before the last stage by sources, and dcc's searches share one deck a round at
       four periods a code. A lighter launch of the lane's words was tried three ways and not
       kept, because each moved a serial timing figure by more than 1 % (design notes,
       Benches).
     - The clean-clone CI run, with the CPU of every bench recorded in the README
       (*CI run on ae758c0*: 31 minutes on 8 cores, 10,787 CPU s of bench runs, 10,311 s in
       the rows and 476 s in the faults, every row figure equal to that of the run on 10bd200
       within 1 % except the flow's, whose constraints changed (E12), and at most 8 ngspice
       runs at once).
   * - E12
     - The eye titles hard-coded "schematic", the flow's timing read one nominal extraction for
       both Liberty corners with no input transition on ck_par and ck_word, and the fast hold
       slack of 0.100 ns equalled the repair margin.
     - Minor
     - The eye titles come from the bench netlist's mark of the extracted output stage
       (``aalspur.netlist.views_label``). The flow's clock ports get the divider's 20 to
       80 % edges at each corner, the hold repair margin is 0.17 ns, and the datasheet
       states that every Liberty corner is timed with the platform's one nominal
       extraction, because the platform has no RC corners.
     - ``lane`` and ``lane3g`` eyes drawn again from the CI run. Bench ``flow`` (*CI run on
       ae758c0*: 0 route and 0 antenna violations, setup 1.215 and 2.441 ns, hold 0.539 and
       0.165 ns at slow and fast, 3,012 cells, the same figures as runs on one and two
       threads).
   * - G1
     - The dly bench's gate windows lie on W = F + b/I with a fixed part F of 0.335, 0.502 and
       0.777 UI at fast, typical and slow, which no current moves, so a lock reaches 0.85 UI at
       fast and typical but needs 100 uA at ss, 125 C, and at ss, -40 C F alone is 0.81 to
       0.86 UI. The cause is the late line's two extra starved stages and its own path through
       pe_gates.
     - Serious
     - *Later*. The early, late and main-path lines share one structure and one path through
       pe_gates, so the fixed parts cancel, with the window's fixed part below about 0.5 UI at
       ss, -40 C.
     - Bench ``delays`` prints each line's fixed part and current term (a least-squares fit of
       delay = fixed part + term / leg current over the four codes, ``aalspur.lines``) and the
       window's fixed part at every corner (*CI run*: 0.665, 0.947 and 0.481 UI at typical, slow
       and fast). *Later*: the rebuilt lines.
   * - G2
     - From about 23,000 CPU s the named levers removed about 5,000, the delays bench adds 330,
       and a closed-loop lock settled at each of 39 to 51 bench points would add 5,900 to 10,200.
     - Serious for the landing
     - The levers of E11 with every bench's CPU recorded, and the lock's state found by a short
       run and counted in the budget when the lock is built.
     - The clean-clone CI run (as E11). *Later*: the lock's runs in the budget.
   * - G3
     - At an operating point the lock's detector output sits 0.23 V from its reference and the
       carried control voltage moves 40 to 100 mV, and txdc's start-up releases power-down, so a
       carried control voltage alone does not start a bench locked.
     - Serious
     - *Later*. Each deck starts from the lock run's whole state, and txdc's start-up keeps the
       lock's clock off through its waits or counts the lock's CPU.
     - *Later*, with the lock. A row of the project's own on the window's drift over the first
       20 ns, and the BIAS wait shown to cover the lock time at every corner.
   * - G4
     - Section 2 let dly_replica take 3 ps of edge sigma while section 6 allowed 3 ps for the
       whole edge part, and a lag of plain gate delay would move the main edge against the early
       line's opening by about four early steps between slow and fast.
     - Serious
     - *Later*. The edge sigma split by root sum of squares (main-path lines 1.4, replica split
       0.9, last-stage driver 1.0, selects 1.0, pre-driver 1.0 ps, 2.5 ps in all) and the clock
       part at 1.5 ps, the main path kept in the early line's structure.
     - *Later*. The sensitivity deck's rows at typical and row ``duty_mismatch``.
   * - G5
     - Benches share no results, so a fault on the delays bench moves no row of the model, and no
       other circuit fault does.
     - Serious for the faults
     - The model bench prints its own reading of the early steps, project row
       ``early_step_model`` holds it at the slow corner, and the fault ``bias_early_leg`` aims at
       that row, costing one model run.
     - Row ``early_step_model`` and fault ``bias_early_leg`` (*CI run on ae758c0*: the row
       reads 23.03 ps at slow, the same as ``delays``, and the fault is caught on it in one
       model run of 369 CPU s).

2. Changes to the plan
======================

Three changes made while building the first lane departed from the reviewed plan. The review of
the first lane kept the steered emphasis and the bandgap reference, and withdrew the 2.65 mA main
current (L1, L12).

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Change
     - Reason
     - Run that shows it
   * - The emphasis tails are steered into a dummy switch pair while the window is closed,
       instead of falling into triode, and pe_gates drives the dummies one stage ahead of the
       window gates (ports ``steer_p`` and ``steer_n``).
     - Tails that stopped released their gate and node charge into the next boost (1.7 times
       their current) and fell to 0.04 V of Vds at each window close.
     - ``txdc`` rows ``boost_max``, ``boost_monotonic`` and ``tail_headroom``. The emphasis
       current now flows all the time, which ``power`` includes.
   * - The main bridge carried 2.65 mA rather than 3 mA (withdrawn, the bridge carries 3 mA).
     - The swing had been taken on an unsettled level.
     - ``txdc`` row ``swing``.
   * - The bias reference is a bandgap on the kit's pnpMPA rather than a VDD divider.
     - Case S1.
     - ``benches/bias.sp`` and row ``swing``.

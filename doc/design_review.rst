==============================
Aalspur design review findings
==============================

1. Findings
===========

The plan was reviewed twice before design work. The first review worked concrete cases through the
plan by hand (R1 to R11). The second review added four cases (S1 to S4) on the slow-corner swing, the
duty corrector's step size, start-up from power-down and the duty bench's pattern. The table below
gives each failing case, its severity, the fix taken into the design, and the run that covers it.
A run marked *later* comes with a part of the lane that is not built yet and is listed in
``signoff/pending``.
Figures quoted in the table come from schematic ngspice runs of the bench named beside them.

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
     - Clock block bench ``benches/clk.sp`` prints the code table. Row ``duty`` comes with the duty
       bench (*later*).
   * - R4
     - Summing straight and swapped comparator decisions ties whenever the offset exceeds the input,
       and ngspice never breaks the tie.
     - Serious
     - Find the flip code with straight and with swapped inputs and keep their mean.
     - Cocotb cases with offsets of both signs and row ``duty_mismatch`` (*later*, with the logic).
   * - R5
     - The longest late code gives a window of 1.09 UI at the slow corner, which turns the boost off
       after the next transition of a 1010 pattern.
     - Serious
     - The longest window stays below 0.98 UI at the slow corner with the earliest early code.
     - Delay block bench ``benches/dly.sp`` prints every window at each corner. The first cut
       reaches 1.10 UI at the slow corner and is listed as ``window_slow``. Row
       ``model_margin_time`` (*later*, with the model).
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
     - ``tests/test_measure.py`` (dead, stuck, inverted and random waveforms fail). Cocotb cases
       (*later*).
   * - R8
     - The gearbox samples ``ck_word`` on the same ``ck_par`` edge that moves it.
     - Serious
     - Sample ``ck_word`` on the falling edge of ``ck_par``.
     - Cocotb case and the flow's timing (*later*, with the logic).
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
     - Row ``model_agreement`` (*later*, with the model).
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
     - ``benches/clk.sp`` prints the code table at each corner. Mid-band steps are 2.2 to 3.0 ps
       at every corner, but the band ends reach 4.0 ps at the slow corner (listed as
       ``dcc_steps``). Row ``duty`` (*later*).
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
     - Row ``duty`` (*later*, with the duty bench).

2. Changes to the plan
======================

Three changes made while building the lane depart from the reviewed plan. They have not been
through a review of their own yet and are listed here for the next one.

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
   * - The main bridge carries 2.65 mA rather than 3 mA.
     - The 24-inch line's skin loss holds the pad level 12 % above its DC value at the end of a
       32-bit run, where the swing row is taken.
     - ``txdc`` row ``swing``.
   * - The bias reference is a bandgap on the kit's pnpMPA rather than a VDD divider.
     - Case S1.
     - ``benches/bias.sp`` and row ``swing``.

Design review
=============

The plan was reviewed against the specification before design work started, and again by a
second reading of the plan. Each case below held for the plan. The fix is in the design, and
the last column names the test or run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 34 9 30 27

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Trim cells that can only delay SQR leave SQT 6.5 % of T behind CMP at every code, so the
       zero-input duty is 13 %.
     - serious
     - TRICLK reaches the triangle through a replica trim_duty and trim_delay at mid code, so CMP
       carries the same base delay as SQT. trim_delay is two-sided about its mid code.
     - ``trim_a`` and ``trim_b`` (``make long``) print each edge's CMP-to-SQT error at mid codes,
       the computed codes and ``codes_in_range`` for every sample. ``tests/test_trim.py`` checks the code
       arithmetic with unequal rising and falling errors in both orders.
   * - A passive leak on TRI cannot hold both the slope and the level. The mean moves about
       150 mV per mV of mirror mismatch and clips at 1.62 V, and settles in about 20 ms.
     - serious
     - A slow servo from TRIREF to the up/down balance, RST_N precharge of TRI and TRIREF, and a
       first TRICLK phase that starts at the mean.
     - Rows ``servo_a``, ``servo_b`` (triangle bench) and ``startup_a``, ``startup_b`` (startup
       bench) at every corner. ``tests/logic`` checks the quarter-period first phase.
   * - The biquad cannot carry full scale on 4 nA. 50 mV a side needs several times the bias as
       signal current in a weak-inversion device, so the step row reads low.
     - serious
     - The filter devices run at a low gm/I, so the peak signal current stays near a third of the
       bias.
     - ``filter_a`` and ``filter_b`` print ``compression_db`` against the AC gain at every corner.
   * - Trim searches re-settle the triangle in dozens of runs, so CI takes 70 to 110 minutes.
     - serious
     - Codes are computed from one zero-input run with probe codes inside the same transient,
       and checked by one run. CLK is a digital source.
     - CI prints its wall time. The README records it, with the longest single run. The longest
       whole-channel benches still exceed the plan's budget and run only under ``make long``.
   * - Full scale over the triangle amplitude drifts with PTAT and MIM corners, so codes from tt
       are 1.8 % of T off at ss_cold.
     - moderate
     - Each trim step is made by a copy of the triangle current charging MIM capacitance, so the
       step tracks the triangle slope.
     - Rows ``duty_held_a`` and ``duty_held_b``.
   * - A fixed input offset does not track a trim step whose charging level drifts over the
       corners. A 40 mV offset trimmed at tt is 3.2 to 4.1 % off at ff_hot, and ten samples seldom
       reach it.
     - moderate
     - The trim cells' charging level is held within about 5 % over the corners.
     - Bench ``offset_held`` (``make long``) trims a 40 mV comparator offset of each polarity at
       tt and holds the codes at ss_cold and ff_hot. It has not been run yet, and the case stays
       open in ``signoff/pending``, because the trim level is still a PMOS threshold.
   * - The contrast figure is infinite when a good trim leaves zero counts.
     - moderate
     - The zero-input count is taken as at least 1.
     - ``tests/test_measure.py`` checks the figure with a zero count.
   * - Logic power cannot be measured in ngspice, because d_cosim draws no current.
     - moderate
     - OpenSTA reads the routed netlist's power at full-scale spike rates.
     - ``flow`` bench, figures ``logic_a_nw`` and ``logic_b_nw``.
   * - A plain contrast deck cannot get typical codes at the other corners.
     - moderate
     - ``contrast`` (``make long``) is a command bench that computes the typical codes of its own
       sample.
     - Row ``contrast`` and ``main_a``.
   * - DUTY with 5 bits at 1 % steps covers only 15.5 % of T, against 16 % for four sigma of
       offset.
     - moderate
     - DUTY has 6 bits and at least +-20 % of T. The triangle is at least 180 mV at tt.
     - ``trimcells`` bench prints the DUTY range.
   * - The TRIREF follower and the servo are feedback loops that no bench showed stable.
     - moderate
     - The triangle bench applies a step and measures the overshoot in both ranges.
     - Rows ``servo_a`` and ``servo_b`` at every corner.
   * - The window that starts at a level change holds the biquad's ring, so the step reads
       14.6 dB.
     - moderate
     - Each level is held 30 ms on the window grid, and the figure comes from the window that
       starts 10 ms after the change.
     - ``step`` and ``contrast`` benches (``make long``).
   * - Six IBIAS pins shared five bias legs, so one leg split between two trim cells.
     - moderate
     - One leg for each IBIAS pin, eight in all with the replica chain.
     - ``bias`` bench prints the worst leg against its nominal.

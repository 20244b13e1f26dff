Design review
=============

The plan was reviewed against the specification before design work started, the first cut was
measured block by block and as a whole channel, and the reworked rectifier plan was reviewed
again. Each case below held for the design it was found in. The fix is in the design, and the
last column names the test, row or run that covers it. Rows are those of
``signoff/huiband.toml`` and the specification's limits file it includes.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 34 9 30 27

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Trim cells that can only delay the square wave leave SQT 6.5 % of T behind CMP at every
       code, so the zero-input duty is 13 %.
     - serious
     - SQT comes from a second instance of the comparator slicing the same triangle, so it
       carries CMP's delay and slope error. Both trim DACs are two-sided about mid code.
     - ``trim_a`` and ``trim_b`` print each edge's CMP-to-SQT error at mid codes and the
       computed codes (rows ``codes_in_range_a`` and ``codes_in_range_b``, ten samples).
       ``tests/test_trim.py`` checks the code arithmetic with unequal rising and falling errors
       in both orders.
   * - A passive leak on TRI cannot hold both the slope and the level, and settles in about
       20 ms.
     - serious
     - A slow servo holds the triangle's mean, RST_N precharges TRI and TRIREF, and the first
       TRICLK phase after release starts at the mean.
     - Rows ``servo_a``, ``servo_b``, ``triref_settle_a``, ``triref_settle_b`` (triangle bench,
       supply and reference ramped) and ``startup_a``, ``startup_b`` (whole channel).
       ``tests/logic`` checks the quarter-period first phase.
   * - The biquad cannot carry full scale on 4 nA, so the step row reads low.
     - serious
     - The followers are bootstrapped so they see a small share of the swing, and the gate
       lines go to their bias through stacked pseudo-resistors.
     - Rows ``compression_a`` and ``compression_b`` at every corner, with full scale taken
       from the triangle measured in the same run.
   * - Trim searches re-settle the triangle in dozens of runs, so CI takes 70 to 110 minutes.
     - serious
     - Codes are computed from one zero-input run at mid codes with probe codes inside the same
       transient, probed once more near the solution where it lies far from mid, and checked by
       one run.
     - The trim benches print their CPU time (``cpu_s``). The README records CI's wall time
       and each whole-channel bench's CPU time with the run that made them.
   * - Full scale over the triangle amplitude drifts with the PTAT and MIM corners, so codes
       from tt are off at ss_cold.
     - moderate
     - A DAC step is a mirror ratio of the bias leg against the square comparator's tail, so in
       weak inversion its millivolts follow n kT/q, as the triangle's amplitude follows the
       PTAT reference.
     - Rows ``duty_held_a`` and ``duty_held_b`` (ten samples at every corner).
   * - The contrast figure is infinite when a good trim leaves zero counts.
     - moderate
     - The zero-input count is taken as at least 1.
     - ``tests/test_measure.py`` checks the figure with a zero count.
   * - Logic power cannot be measured in ngspice, because d_cosim draws no current.
     - moderate
     - OpenSTA reads the routed netlist's power at full-scale spike rates.
     - Rows ``logic_power_a`` and ``logic_power_b`` (flow bench).
   * - A plain contrast deck cannot get typical codes at the other corners.
     - moderate
     - ``contrast`` is a command bench that computes the typical codes of its own sample.
     - Rows ``contrast`` and ``main_a``.
   * - DUTY with 5 bits at 1 % steps covers only 15.5 % of T, against 16 % for four sigma of
       offset.
     - moderate
     - DUTY has 6 bits, at about 0.7 % of T a step at tt.
     - The trim benches print ``duty_step_pct`` and ``delay_step_pct``.
   * - The TRIREF follower and the servo are feedback loops that no bench showed stable.
     - moderate
     - The triangle bench applies a step and reads the overshoot in both ranges.
     - Rows ``servo_a`` and ``servo_b`` at every corner.
   * - The window that starts at a level change holds the biquad's ring, so the step reads
       14.6 dB.
     - moderate
     - Each level runs from release, and the step figure comes from the window that starts
       10 ms in.
     - Row ``step``.
   * - Six IBIAS pins shared five bias legs, so one leg split between two cells.
     - moderate
     - One leg for each IBIAS pin, seven in all.
     - Rows ``leg_err_a`` and ``leg_err_b`` (bias bench, every leg against its nominal).

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 34 9 30 27

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - At zero input and mid codes the channel did not rectify (RECT duty 21 % in range A).
     - serious
     - The ramp-and-detector square chain was replaced by a second comparator instance with
       current-DAC trims.
     - ``trim_a`` and ``trim_b`` print the duty before and after trim (rows ``duty_trim_a``,
       ``duty_held_a`` and their range B pairs).
   * - The trim cells' timing moved with the solver's settings, by up to 25 % of T.
     - serious
     - The new trims are mirror currents with every node driven.
     - Rows ``numerics_duty`` and ``numerics_spikes`` compare the whole channel at reltol
       1e-3 and at 1e-4 with the maximum step halved. The spike count agrees, and the
       zero-input duty moves 0.052 % of T against 0.1 % (numerics bench at tt, CI run of
       commit 69c011f); it moved 0.135 % in the run before, through the comparators' edges.
   * - The trim cells' step and base delay followed a PMOS threshold over the corners.
     - serious
     - The square comparator carries the signal comparator's delay, and only the difference is
       trimmed.
     - The delay bench prints both instances' delays and their difference at every corner
       (``a_square_minus_signal_pct``).
   * - The comparator chattered in the channel.
     - serious
     - Clamps hold the comparator's output side near its trip point in both states, and its
       pairs are small enough that a decision kicks TRI by under 0.2 mV.
     - Every whole-channel bench finds the comparator edges with the other measures; rows
       ``kick_a`` and ``kick_b``.
   * - A spike cost 73 timepoints and about 1470 Newton iterations, so the channel simulated at
       14 to 56 CPU-s a millisecond.
     - serious
     - The spike converter was redesigned for simulation cost, the trim DACs draw a bit as one
       device, and the maximum step follows the triangle and the range. A spike still costs
       62 to 79 timepoints and about 1020 to 1160 iterations (iaf bench, CI run of commit
       7ec0d60), and the simulation budgets stay unmet; ``signoff/pending`` carries the
       figures.
     - The iaf bench prints timepoints and iterations a spike. Each whole-channel run prints
       its CPU-seconds a simulated millisecond, and the README records them.
   * - One spike in 58 held the spike converter's latch half-on at ss_cold in range B.
     - serious
     - The converter has no latch: its detector's keeper is cut while SPIKE is high, so K and
       SPIKE have no resting state in between, and a timed hold ends the pulse.
     - Rows ``iaf_runts``, ``iaf_reset_min`` and ``iaf_reset_max`` at every corner.
   * - No whole-channel function ran in CI.
     - serious
     - Every whole-channel bench is in ``signoff/huiband.toml``.
     - Rows ``step``, ``contrast``, ``main_a``, ``main_b``, ``power_a``, ``power_b``,
       ``startup_a``, ``startup_b`` and the duty rows.
   * - Filter and noise benches took full scale from a nominal triangle.
     - moderate
     - Each takes full scale from the triangle it runs at the same corner.
     - Rows ``compression_a``, ``compression_b``, ``noise_a``, ``noise_b``.
   * - The comparator's delay was 2.17 % of T at ss_cold.
     - moderate
     - The comparator was redesigned around clamped output sides with a class-A gain stage.
     - Rows ``delay_a`` and ``delay_b``.
   * - The bias legs were 17 to 23 % off nominal.
     - moderate
     - Cascoded legs and input units.
     - Rows ``leg_err_a`` and ``leg_err_b``.
   * - MID settled in 10.6 ms at ss_cold.
     - moderate
     - MID is the triangle's own leg diode.
     - Rows ``triref_settle_a`` and ``triref_settle_b``.
   * - TRIREF sat a few mV off TRI's mean.
     - moderate
     - Common to both comparators.
     - The triangle bench prints ``triref_err_a_mv`` and ``triref_err_b_mv``.
   * - Full-scale counts spread from 252 to 380 in range A.
     - moderate
     - The converter's threshold follows kT/q like the leg. The spread is still 249 (ss_cold)
       to 382 (ff_hot) in range A, and range B reads 803 at ss_cold (iaf bench, CI run of
       commit 7ec0d60).
     - Rows ``iaf_count_a``, ``iaf_count_b``, ``iaf_linear_a`` and ``iaf_linear_b``.
   * - The SPIKE read-back into Icarus lost every spike after two edges within 100 ns.
     - moderate
     - Each spike is written as its rise and fall, cut short halfway to the next one, and the
       logic's window counts are compared with the spikes found in the waveform.
     - ``tests/test_logic_sim.py`` (a double edge, a lost spike, spikes at a window edge).
   * - Copies drawn with ``m=`` shared one mismatch draw.
     - moderate
     - Matched devices are separate instances, and each DAC bit is one device as wide as its
       weight.
     - The netlists; the trim rows with ten samples.
   * - No bench excited the biquad's common-mode loop.
     - moderate
     - The filter benches step the input common mode.
     - Rows ``cm_ring_a``, ``cm_ring_b``, ``cm_overshoot_a``, ``cm_overshoot_b``.
   * - Run times in the documents were overstated and ``make long`` could not finish.
     - moderate
     - The long configuration is gone, and the README records the CI run's figures.
     - The README.

Review of the reworked rectifier
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 34 9 30 27

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Two comparators at 16 nA each cannot reach 1.5 % of T at ss_cold.
     - serious
     - The signal comparator runs on a whole leg, the square comparator on a third.
     - Rows ``delay_a`` and ``delay_b``, and the delay bench's currents of both instances.
   * - Each comparator's decision kicks the other through TRI and TRIREF.
     - serious
     - The swinging device's gate is on TRIREF, which holds 5.4 pF, and the input pairs are
       1.4 um2, so a decision moves TRI-TRIREF by about 0.1 to 0.2 mV.
     - Rows ``kick_a`` and ``kick_b`` at every corner; rows ``step`` and ``model_match``.
       Range B reads 0.21 mV at ff_hot (delay bench, 2026-12-21), and ``kick_b`` is pending.
   * - The longest whole-channel runs exceed 5 minutes at the first cut's cost.
     - moderate
     - Each input level runs on its own from release, and the first window serves where a
       conservative count is enough.
     - The README records each whole-channel bench's CPU time. The range B full-scale run
       still takes about 15 CPU-minutes and the step's full-scale run about 7, and
       ``signoff/pending`` carries the miss.
   * - Switching RANGE with RST_N high can leave TRI far from TRIREF.
     - moderate
     - The host holds RST_N low around every change of RANGE.
     - The datasheet's pin table.
   * - RANGE changed inside a 0.2 ms RST_N low pulse left the biquad without gain for up to
       130 ms.
     - moderate
     - RST_N is held low for at least 5 ms around the change.
     - The datasheet's pin table.
   * - A code's millivolts follow kT/q while a mismatch offset does not.
     - moderate
     - Budgeted, and still inside 3 %.
     - Rows ``duty_held_a`` and ``duty_held_b`` with ten samples.
   * - After a supply ramp the biquad's bootstrap capacitors hold a wrong gate voltage at
       release, so the followers start cut off, and the biquad stays without gain.
     - serious
     - None yet. The gate lines' reset to VB1 is too weak. A two-phase hold after release
       brought the filter up at every corner, at block level and in the nominal channel, but
       broke the trims of mismatch samples and was taken out again. The measurement benches
       start from the operating point.
     - Rows ``startup_filter_a`` and ``startup_filter_b`` (start-up bench, every corner),
       pending.
   * - Each IN rising edge took a fixed charge from the membrane, so the step read 21.7 dB at
       tt.
     - moderate
     - A PMOS steering pair holds PM at one level.
     - Row ``step`` at reltol 1e-4; rows ``iaf_linear_a`` and ``iaf_linear_b``.
   * - SPIKE rose twice for each firing at ff_hot: the hold switch's fast fall of K kicked KB
       back under the buffer's threshold.
     - serious
     - Two finger capacitors from SPIKE to KB make both KB edges regenerative.
     - Row ``iaf_edges`` (edges bench, every corner).

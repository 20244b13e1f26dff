# Design failures

Each entry is a failure met while the design was built, with its cause and the fix that went in.

## Bias

- The range switches (high-Vt PMOS, 0.42 um wide) stopped ngspice with a model-parameter error at ss and 0 C, so every ss_cold bench that used the bias cell failed its operating point. The kit's models reject that width there. The switches are now 1 um wide.
- The legs ran 9 to 13 % high, almost all of it because the long leg devices sat about 1 V above the input diode. The host's mirror added 0.6 to 1.5 %. Each input unit and each leg now has a small cascode stacked on its mirror device, and the range switch switches both rows.
- With 4 um by 4 um cascodes about 1.2 pF hung on IREF, and the legs conducted only about 0.25 ms after the supply ramp. The cascodes are now 1 um by 2 um.
- Stacks of unit devices for the fractional legs carried about 15 % more than their fraction, because the lower devices run in triode. The stacked devices are narrowed to 3.6 um and 3.5 um.

## Biquad

- Compression was 1 dB at full scale. The follower's body-effect transconductance is not reduced by the gate bootstrap. The follower's p-well is now tied to its output.
- With the body tied, the output rose until the follower had 0.11 V across it, and compression reached 1.5 dB. A wider tail-node device now lifts the D nodes.
- Back-to-back PMOS pseudo-resistors left ngspice with no operating point. One subthreshold PMOS biased from a diode replaced them.
- That diode's current came out of the reference branch and halved every current in the cell. A quarter-unit PMOS now feeds the branch.
- The common mode oscillated near 800 Hz, because a 2 GOhm pseudo-resistor and a slow common-mode mirror (long PMOS, 1.5 pF) put a pole in the band. The mirror now uses short PMOS, and the pseudo-resistor is higher.
- A 77 pA cross-coupled tail latched the filter (the bench read a 20 kHz peak). The tail is now twelve mirror units in series.
- A moderate-inversion M2 made range B only 2.8 times range A in fc. M2 is now wide and in weak inversion.
- The pseudo-resistor's charge model at zero Vds gives different AC and transient capacitance, which corrupted an AC-based compression figure. The device is smaller, the bootstrap capacitors are larger, and compression is measured in transient only.
- Devices 0.42 um wide fail the model's parameter check at ss. Every device in the cell is at least 0.5 um wide.
- A single pseudo-resistor on each gate line carried 5 % of CG's current at fc. Through the bootstrap that raised Q by an eighth, and its conductance fell at full scale, which was most of the 0.52 dB of compression. Each line now goes to VB1 through eight devices in series.
- Lowering the bootstrap fraction while the single pseudo-resistor was still in place made compression worse (0.68 dB), because its share of CG's current grew.
- The common-mode loop through the output loads rang: a 100 mV input step gave 280 mV, 44 % overshoot and 6 mV still left after 13 ms. A capacitive sense on the tail gate halved the excursion but still overshot by half. The D sources now mirror MC's diode and the loads are fixed, and the step moves the outputs 42 to 52 mV with no overshoot.
- M2's drain headroom limits compression at ff_hot. Widening M2 or MC left 0.15 V and compression rose to 0.66 dB. A thick-oxide M2 gave the headroom but its threshold does not track the low-Vt MC, so fc spread to +17.5 %.
- With the triangle and both comparators running throughout, a filter run took 5.4 minutes. Five-period tones, no XOR on the comparators and the triangle held in reset during the silence brought it to 1.2 to 1.6 minutes.
- With full scale first in the tone order, its ring biased the -20 dBFS tone. The tones now run small first, each starting a quarter period after the one before.
- After a supply ramp the follower gates charge through the pseudo-resistors at about a pA, and the outputs sat near 0.42 V for over 40 ms. PMOS switches in the VB1 well tied both gate lines to VB1 while RST_N was low, which put a reset pin on the cell, but that did not cure it.
- In the whole channel the reset switches did not bring the biquad up after a supply ramp. Released 0.5, 1.5 or 3 ms after the ramp, the outputs settled at 0.42 V with no signal gain, and released at 6 ms, at 0.95 V (numerics bench's full-scale deck at tt). Switches from each output to OUTCM during reset did not help, because the core pulled OUTCM down to 0.33 V.
- A block start-up bench (the filter with its bias, triangle and comparators, supply and reference ramped over 100 us, RST_N released at 1 ms, against a copy started from the operating point) gave the cause. IBIAS arrives 0.5 to 1 ms after the ramp starts, and VB1, one unit, cannot charge about 11 pF of bootstrap capacitance in that time, so the gate lines were stored only 13 mV above outputs near 0 V. After release the follower needs its output to move 28 times any error in the stored gate-source voltage (CB over CG plus one), so it cuts off and the tail device holds OUT near 0.42 V. The error relaxes only through the pseudo-resistors, and VR took about 40 ms to settle through XMRD's gate capacitance.
- Four staged resets failed before the one kept: a 16-unit boost into VB1 with a delayed release of the gate lines, the delayed release alone, two ramps, and wide replica devices tying the outputs to Y and D to VB1 (VB1 rose to 1.37 V).
- A 16-unit replica on IBIAS held the bias node up for more than 1.5 ms, so the strong copies used 4 units.
- Shorter PMOS sources of the same W/L gave two to five times the unit current, so the copies' sources stayed 20 um long.
- PMOS switches with their well on VDD hardly conducted between 0.4 and 1 V. Wells on the source or on VB1, and transmission gates for the output ties, cured it.
- With the outputs let go at release, VB1 again had to charge the bootstrap capacitors while the bias was still arriving. The hold was split into two phases timed from the bias: the first tied the outputs, Y and Z to strong copies and pulled VR down, the second held only the gate lines on the strong copy of VB1, so the follower loop set each output at its own working current before the gate lines were let go.
- Tying VB1 itself to the copy stepped VB1 and Z by a few mV on release and moved OUT by about -60 mV, so only the gate lines were tied.
- A 4-unit pull-down on VR starved VB1 by 70 mV. A 16 um by 2 um XMRD and a one-unit pull-down served.
- Short NMOS switches left off against parked nodes leaked tens of pA at ff_hot, and the operating-point copy's outputs drifted -89 mV. 4 um switches and copies parked at a rail cured it.
- Inverters whose pull-down ran on Z let the operating point settle at Z = 0. Plain NMOS pull-downs cured it.
- The block start-up bench then read 6 to 19 mV of common-mode error and -0.7 to +0.2 dB of gain against the operating-point copy at every corner, 10 ms after release in range A and 3 ms in range B (filter_startup at tt, ss_cold and ff_hot, 2026-12-21). Read 5 ms after release in range A the gain was still 5.6 dB low, because the gate lines are let go 2 to 3.5 ms after release and a Q of 3 at 500 Hz needs about 5 ms more to ring up.
- Adding or removing start-up devices that were switched off moved Q by 1 to 3 % (filter_b at tt, 3.18 before and 3.08 after). The gate lines sit behind 10 to 30 pS of pseudo-resistor, close enough to the solver's gmin of 1 pS that the conductances of off devices matter.
- Open: in the whole channel that start-up broke the trims. In the CI run of commit 245a24b (2026-12-21) the nominal channel worked (step 20.41 dB, main_a 253 to 301, main_b 930, the start-up rows met), but in five of ten range A mismatch samples at tt the CMP edges vanished or TRIREF moved 4 mV during the measure, and the others ended at 2 to 24 % of duty after trim; two range B samples lost their CMP edges. The likely cause is the same gain of 28: each gate-line switch injects its channel charge into its gate line when it opens, and a mismatch of that charge between the two sides becomes a differential output offset 28 times larger, which then drifts as the mismatched pseudo-resistors relax the lines toward VB1. The nominal run showed the common part, a 13 mV rise of the output common mode when the lines were let go. The start-up circuit was taken out again, and the rows `startup_filter_a` and `startup_filter_b` stay open. A release that lets the lines go slowly, or matched dummy switches, is the next thing to try.
- A short reset does not bring the filter through a change of RANGE. Runs of the filter with its bias and both comparators, RANGE changed in the middle of a 0.2 ms RST_N low pulse and a tone at the new centre frequency, stayed without gain for 54 to 130 ms after release from A to B and for 6 to 20 ms from B to A (tt, ss_cold, ff_hot, ss at 1.98 V and 70 C, ff at 1.62 V and 0 C). With RST_N held low for 5 ms around the change, the filter worked at once after release in both directions at each of those corners. The datasheet now asks for at least 5 ms.
- After a supply ramp of 10 us or 5 ms, with RST_N released 0.2 ms after it, the filter with its bias and both comparators had not recovered gain 150 ms after release in range A at any of eleven corners (the three sign-off corners, the supply and temperature crossings, crossed passives and skewed process), and its output common mode at tt moved by under 2 mV between 10 and 150 ms. The datasheet no longer says that it recovers.

## Triangle

- Unused bias legs left floating in the bench gave a singular operating point at ss_cold. Unused legs are now tied to the bench supply.
- A six-diode mid-supply stack ran at fA, and switch leakage pulled MID to 0.78 V. Two high-Vt composite diodes then split the supply at 0.27 nA, but that divider still took 10.6 ms to settle at ss_cold. MID is now the cell's own PMOS bias diode node, which carries the whole leg. It tracks VDD less a high-Vt PMOS drop rather than VDD/2, which keeps the loads' headroom constant.
- Drain-switched current sources let their drains collapse and dumped 7 to 15 fC onto TRI at each edge, so the servo ran out of range (mean 0.4 V, slope error -33 %). Switching at the sources disturbed the bias lines instead. The up source is now always on, and a double-size down sink is steered between TRI and a dump to VDD.
- With a 0.5 um dump switch the sink's drain idled at 1.18 V and each down edge gave -2.7 % slope error. An 8 um dump switch brought it to -0.6 %.
- A systematic sink excess gave a -40 mV mean offset. The sinks are now cascoded, so they sit at the reference's drain voltage and the nominal imbalance stays under 0.4 % at every corner.
- A diode-degenerated servo pair left its tail singular at ss_cold, because two Vgs drops do not fit under 0.81 V. A plain pair with one tail unit replaced it.
- Tails 0.42 um wide and 20 um long stopped the operating point at ss and 0 C (a model limit). They are now 0.5 um wide or wider. The high-Vt PMOS has no model bin above 20 um length.
- Each comparator couples about 25 fF from TRI into TRIREF while TRI is above TRIREF, which gave 13 to 20 mV of ripple on 0.24 pF. TRIREF now has 5.4 pF behind a stronger second follower.
- Precharging 5.4 pF and the mirror gates through MID left MID 3.8 mV short at release at ss_cold, the up mirror ran ahead of the down mirror, and TRIREF took 2.5 ms to settle. Single 80 um2 mirror units and the faster bias start-up fixed it.
- Windows of `meas avg` that started on TRI's peaks moved the servo overshoot between 7.7 and 11.8 % for nearly identical cells. The averaging windows now start and end at TRI's mean crossings.
- In range B the power-up cost 400k Newton iterations, because the node between the sinks and their cascodes had only junctions on it while the supply ramped. A 10 fF wire load on that node fixed it.
- Long high-Vt loads in the first follower and the servo put a 40 to 130 us mirror pole into the loop (25 % overshoot). The servo loads are short, and the first follower keeps long loads with a tail of 3/20 of the leg.

## Integrate-and-fire converter

The first cut's converter (a NOR latch, a delayed copy of Q and a forced reset while IN was low) was replaced by a membrane that resets to VSS, a threshold device with its source on the membrane, a keeper cut as the output rises, an early kick and a timed hold. Both sets of lessons are kept here.

- Regular-Vt PMOS logic leaked about 240 pA a gate, and a low-Vt PMOS leaks 0.5 to 1.6 nA at ff_hot even at zero gate drive. Off paths use regular-Vt or high-Vt devices.
- A threshold that followed Vth and temperature spread the full-scale count from 208 (ss_cold) to 476 (ff_hot), and range B read 13 % low. The threshold is now the point where a wide NMOS with its source on the membrane cuts off against a reference gate, about 130 mV, which follows kT/q like the leg.
- The first cut's operating point settled in the middle of the one-shot ring and drew 8 uA, and a current-limited latch held Q near 0.7 V at 10 uA when a partly-on reset fought it. A latch whose current is limited can sit at a mid state when the solver steps across an event. The detector now has a keeper that is cut while SPIKE is high, so K and SPIKE have no resting state in between.
- IN's edges kicked the floating source of the IN switch and fired false spikes, and the charge held on the switch's far node was lost at every falling IN edge. The switch sits on the drain side of a cascoded source.
- A PMOS drain on the membrane or on the detector node leaks a few pA (gmin and GIDL from the well), against 43 pA of input at -20 dBFS, which bent the -20 dBFS ratio. Only NMOS junctions touch the membrane, and the one PMOS drain on P, the steering switch, has its well on PM, a few hundred mV above P.
- The bias node G moved 20 to 60 mV at each spike through the threshold device's gate. G carries 200 fF of MIM.
- Low-Vt gate charge kicked IBIAS during the spike and moved the charging current. The nodes that couple to IBIAS swing only briefly.
- At these currents a high-Vt mirror's ratio follows L, not W (W = 0.5 um, L = 8 um gives about one unit). Ratios are set by L or by unit count.
- A reset timer that is a weak-inversion mirror of the leg scales four times between ranges, which does not fit 50 to 200 ns at every corner. The timer is a low-Vt device in strong inversion on the high-Vt diode's gate voltage, whose current grows about 1.4 times between ranges.
- Reset widths and currents read at the channel's 2 us step were sampling artifacts. The iaf bench reads them from a run at a fine step.
- A reset switch on the detector node P also discharged the hold, and the pulses fell to a few ns. It was taken out.
- Range B gives 3.2 to 3.5 times range A's count rather than about 3.9 times, because the reference devices reach moderate inversion, so range B counts 803 at ss_cold against 960 (iaf bench at ss_cold, 2026-12-21). This is open.
- The charging current was steered by two NMOS switches, and PM was pulled to VSS while IN was low. At each IN rising edge PM shared charge with P, which sits 0.05 to 0.3 V above VSS, so each rising edge took a fixed charge from the membrane, about a fifth of what a -20 dBFS window brings in, because the rectifier gives two pulses a triangle period. With SPIKE loaded by the counter's flops and the step levels at reltol 1e-4, the step read 21.71 dB at tt (268 and 22 counts), and the iaf bench, driven at two pulses a period, read a full scale over -20 dBFS ratio of 11.63 at tt and 13.70 at ss_cold in range A (step and iaf benches, 2026-12-21). The counts read lower at reltol 1e-3 had hidden most of it. An lvt diode under the dump switch, tried before, held PM near 0.27 V but did not follow P over the corners (ratio 9.30 and full-scale count 239 at ss_cold). The switches are now a PMOS pair with a common source on PM. Whichever side is on carries the current in saturation, so PM stays one source-gate drop above VSS in both states and has no charge to share. With the pair alone the step read 20.46 dB at tt (274 and 26 counts, step bench, 2026-12-21).
- With the pair alone, one SPIKE pulse of the iaf bench's fine-step range B run at ss_cold stopped at 1.1 V (iaf bench at ss_cold, 2026-12-21), and fine-step runs of 4 ms (range A) and 1.5 ms (range B) at ss_cold gave such pulses in both ranges (one in 51 at the full-scale duty in range B). A fine-step range B run of eight triangle periods gave one in 19 with the NMOS switches too. A firing that starts late in an IN pulse loses its charging current and its kick when IN falls, K hangs part-way down, and SPIKE, taken straight from the long inverter on K, rose slowly enough to half reset MEM and start the timer. Three cures did not serve. A pull-down on K enabled by SPIKE and held off by H or by IN removed the short pulses but widened every pulse by 15 to 20 ns, to 224 ns at ss_cold in range A, because the extra devices deepen K. A NOR of IN and SPIKE that held the pair on P during a pulse acted too late, and a 0.5 or 1 fF capacitor from SPIKE to P did not regenerate. The reset, hold and kick switches and the logic now take SPIKE from two minimum inverters behind the long one, and the keeper is cut by the long inverter's output. In the same fine-step runs at four duties and the three corners no pulse of the final cell stopped short, and the widths were 68 to 188 ns.
- Open: the buffered output costs linearity at -20 dBFS, most at ss_cold, because a firing that stalls now falls back and finishes in the next pulse, and the charge it put on P over the threshold is lost at the reset. The iaf bench's ratio reads 11.05 at tt, 12.46 at ss_cold and 10.64 at ff_hot in range A (CI run of commit 7ec0d60), better than the NMOS switches' 11.63 and 13.70 but short of 10.35. Fed with the rectifier's uneven pulses for a tone at fc, 60 ms at -20 dBFS, the cell alone counts 0.31 dB low at tt, 2.03 dB at ss_cold and 0.14 dB at ff_hot against full scale, where the pair without the buffer counted 0.43 and 0.89 dB low and the NMOS switches 1.89 and 1.91 dB (runs of 2026-12-21). A lower switching threshold in the first buffer inverter did not win it back (1.85 to 1.96 dB at ss_cold) and widened the pulses to 201 ns. A cure has to let a stalled firing finish while IN is low without the slow edge that half resets MEM.
- The fire level sits 30 to 35 mV above the DC threshold, drawn up by drain-induced barrier lowering as P rises.
- A narrower threshold device (12 um to 3 to 6 um), alone or with a longer reference, cut the charge a firing needs on P but moved the threshold, so the full-scale count rose to 330 to 650 at tt, and a smaller membrane capacitor with it did not bring a steady gain in linearity. Neither was kept.
- With the buffered output the operating point's gmin stepping failed in some whole-channel decks, and the source stepping that took over gave a point from which TRIREF moved 6.75 mV across the measurement and the biquad's pseudo-resistor chains fell from 0.99 V to 0.45 V within half a millisecond, taking the filter's gain with them (numerics and step benches at tt, 2026-12-21). A nodeset of the converter's logic nodes made it worse. The decks now hold K, KB, SB and SPIKE at their idle levels with `.ic` for the operating point, and a run whose operating point comes from source stepping or the transient fallback fails. Every whole-channel run of the CI run of commit 7ec0d60 converged by gmin stepping.
- Open: a 10 % smaller membrane capacitor (7.3 um to 6.9 um a side) did not raise the count (tt 312 to 314, ff_hot 410 to 406, ss_cold range B 901 to 843 in the iaf bench), so the charge a spike removes is not set by the membrane and its threshold alone. The cause has not been found, and the cell keeps 7.3 um.
- SPIKE rose twice for one firing at ff_hot: a full-swing pulse about 0.5 ns wide, then the real one 0.3 ns later. Each is a valid clock for the counter's flops, so the counter counted every spike twice there. The edges bench, which drives IN from the XOR through kit buffers and loads SPIKE with the counter's flops, found it on 57 of 57 firings at gear and reltol 1e-5, 19 of 19 at reltol 1e-6 and 47 of 57 with trap in range A at ff_hot, and none at tt (edges bench on the previous cell, 2026-12-22). The bench's trap run first set its method before `reset`, which reloads the netlist's gear option, so until the bench was mended that run repeated the gear run. SB's buffer switched once KB had barely crossed its threshold, SPIKE closed the hold switch, P jumped and K fell 0.65 V within 0.3 ns, and that fall pulled KB back by about 0.3 V through the gate charge of the long inverter's 2 um devices, so SB and SPIKE turned back for a moment. The iaf bench missed it: at reltol 1e-3 it hardly appears, and its runt count looks only for pulses that stop short of three quarters of the supply. Tried in scratch runs of the cell as the edges bench drives it (2026-12-22): a PMOS on KB gated by SB (1 um long) removed it but widened the pulses to 238 ns at ss_cold; a Schmitt first stage (a stacked PMOS pull-up with a PMOS from SB on its middle node) removed it, but KB still dipped to 0.52 V at ff_hot, where SB already rose to 0.22 V, and with a longer feedback device one pulse of 19 was still doubled; one 0.78 fF finger capacitor from SPIKE to KB left KB at 0.90 V and SB bouncing to 0.25 V. Two such capacitors now lift KB ahead of K's fall, and KB stays above 1.0 V after every rising edge at every corner in those runs. They also load KB as it falls at the end of a pulse, so the reset timer is a tenth shorter (18 um) to keep the widths where they were. A flop wired to toggle on SPIKE changed state in ngspice with its clock held low (all its nodes in one 12 ns step at tt, reltol 1e-5, with SPARSE and with KLU), so the edges bench counts SPIKE's own crossings of half the supply, not a flop's state. With IN from the XOR for a 477 Hz tone, 60 ms at reltol 1e-4, the new cell counts a -20 dBFS tone 0.6 dB low at tt (899 and 84 counts) and 1.9 dB low at ss_cold (725 and 58) against full scale, where the previous cell read 0.2 dB (887 and 87) and 1.9 dB (725 and 58) in the same runs (2026-12-22); the step row at tt reads 20.24 dB (CI run of commit 69c011f).
- A spike costs 62 to 79 timepoints and about 1020 to 1160 Newton iterations at the channel's solver settings (iaf bench, CI run of 2026-12-21 on commit 7ec0d60), several times the cost the simulation budget allows. In the ngspice on this machine `NIiter` raises any iteration limit below 100 to 100, so each step that fails to converge across the firing edge costs 100 iterations before the step is cut, and a spike meets two to five of them. Neither tighter truncation control (trtol 3 and 1 raised the iterations 18 % and 40 %) nor looser tolerances (abstol 1e-11, vntol 1e-5, gmin 1e-11) helped in a range B channel run.

## Comparator

- The mirror-load output rested near a rail and took 9.6 us (4 % of T) to recover after each crossing. Clamps between X and Y, and later an NMOS follower from Z to Y, hold Y near its trip point.
- On the triangle's rising edge, Z fell on a 4-unit sink alone, 2.5 times slower than the other edge (3.9 % of T against 2 %). The follower, a smaller load and a PMOS hysteresis switch driven by ZB brought it to 2.04 % (range A) and 2.12 % (range B) at tt.
- Followers on both sides of Y together with the MIM snap from OUT to Z chattered on the slow edge. Only the NMOS follower was kept.
- A narrow long NMOS (0.42 um by 20 um) does not converge at ss and 0 C. The long devices are 0.5 um wide or split.
- The first cut's 4 mV of steered hysteresis cost about 0.55 % of T of delay at ss_cold. With clamps that leave the output side at its trip point the edges stay single in the delay bench without it, so the steered current is gone.
- The diode clamp from the output side to the diode side let the output side rise about 0.4 V above its trip point, and the falling edge had to slew all of it back (1.6 % of T at ss_cold). A replica clamp now drains the output side along an exponential curve about 200 mV above the diode side, so the output side slides back to the trip point as the excess current falls before the crossing.
- A PMOS follower from Z as the second clamp, mirroring the NMOS one, worked at tt but not at the corners. At ss_cold the output side sits near 0.75 V, below a PMOS threshold above VSS, and at ff_hot a low-Vt follower conducted at zero gate drive and held Z above the next stage's trip point. With a booster on ZB and the MIM snap on Z, the pair of follower loops oscillated after each decision (51 edges in a millisecond).
- A 4 um2 mirror load gave 12 to 13.5 mV of offset one sigma (ten samples at tt), twice the budget. A 16 um2 load at W/L of 1 gives 5.8 mV at tt and 6.0 mV at ss_cold, and stays in weak inversion at the range B current. A 1/8 W/L load of the same area moved into moderate inversion in range B, where the falling edge slowed to 1.97 % of T.
- 16 um2 input pairs loaded the triangle with their gate capacitance: the triangle lost 13 % of its amplitude and TRIREF carried 21 mV of ripple. 4 um2 pairs leave 7 mV, and the offset is set by the load in any case.
- Unit-finger tails and sinks cost one device evaluation each at every step of the whole channel's run. The tails and the sink are now one device each, sized against the 2 um diode for the narrow-width effect, which gives a 10 um device 23 to 32 % more current a micron than a 2 um one.
- A 0.5 um long PMOS in the decision inverter leaked about 2 nA while Z sat 0.4 V below VDD. It is now 1 um long.

## Trim cells

The first cut's ramp-and-detector trim cells were replaced by a second comparator instance and current DACs. Their lessons are kept here.

- The first cells held a unit MIM for each step (190 capacitors and 268 MOS in the four cells), so they cost 60 % of the channel's equations and simulated at about 9 CPU-minutes for 5 ms of channel time. They also jittered by up to 50 us in the channel, because their latches flipped numerically. They were replaced by cells with one steered leg ramp for each edge and one MIM a bit (`m=2^k`).
- The kit's MIM edge term (0.15 um a side, 0.055 to 0.245 over the corners) would break binary ratios by up to 15 % with scaled plates. Each bit is a 1 um unit with `m=2^k`.
- A floating detector node on a low-Vt PMOS tripped at once. The detector is a standard-Vt PMOS.
- Once a ramp bottomed out, the leg's drain fell to VSS, and its charge kicked the next ramp down by 0.25 V, which tripped the detector at once. A clamp reduced the kick but did not remove it. The leg's node is now held at VDD once OUT has followed IN, so the next ramp meets no charge at all.
- Each switched-in code capacitor added about 2 fF of switch channel, so code 31 acted like code 34. The switches are now at minimum length.
- A detector node lingering near 0.35 V drew about 0.6 uA through its inverter for a microsecond at each trip (4 nA average a cell). The inverter now trips near 0.3 V, and the detector is capped near 1 uA.
- A switched enable device on the detector let its node float to 2.1 V, and that charge tripped the detector on the next edge. It is now an always-on current limiter.
- With the latch driven from the detector node, the leg dump could start before the detector had snapped, and both halves hung at mid-level. The latch now follows the snapped inverter output.
- Steps of 1.1 % and 0.55 % of T with unit legs exceeded the 1 % and 0.5 % targets. The four trim legs now carry 1.35 units.
- In the whole channel the ramp cells' timing moved with the solver: SQT edges shifted by 0.5 to 2 us between runs with the square chain untouched, and a change of the solver's rounding moved the duty by 25 % of T. Floating detector nodes, code capacitors held only by leakage behind off switches, and a ratioed latch were the causes, and a base delay that followed a PMOS threshold kept the codes from holding over the corners. The square wave now comes from a second comparator, and the trims are DACs of mirror devices.

## Trim DACs

- With PMOS units and switches, the delay DAC's crossbar stacked two high-Vt PMOS below the units. At ss_cold the units ran out of headroom while the triangle fell, and the square comparator's falling edge moved 6 % of T late at mid codes.
- NMOS switches into the load nodes starved once the comparator's output side rose toward 1.1 V at ss_cold, because the switch's gate drive fell below its threshold with body effect.
- The units' drain capacitance, about 40 fF across the bits, hung on the square comparator's load nodes through the switches and tripled the slew time of its output side, which added 1.3 % of T to its delay. Cascodes at the DAC outputs now hide it, and the square comparator's delay difference to the signal comparator fell from 3.2 % to 1.0 % of T at ss_cold.
- Sixty-three unit instances and their switches doubled the whole channel's simulation time. Each bit is now one device as wide as its weight, which draws one mismatch for its whole area.

## Whole-channel benches

- The command benches first ran their decks without ngspice's HSPICE compatibility mode, which the kit's models need, so those runs were invalid. Each run folder now gets its own start-up file.
- With RST_N low at the operating point, TRI and TRIREF are both precharged to MID, so both comparators sit balanced, and ngspice's gmin and source stepping fail. Its short transient operating point then takes over, and in one range B mismatch sample it left MID 130 mV low, with every triangle current ten times its value; TRIREF was still moving 4 mV each 50 us a millisecond later. The benches check TRIREF's drift across every measurement and fail a sample that moves more than 1 mV. The whole-channel decks now lift both comparators' triangle inputs 100 mV above TRIREF through a bench source until release, and the operating point converges by gmin stepping.
- At release TRIREF in range A is up to about 30 mV from its final value and settles with a time constant near 0.6 ms (a quarter-leg follower on 5.4 pF). With 1 ms of settling before the measure, half of ten samples failed the drift check; the range A settling is now 2.5 ms.
- A maximum step of 2 us in range A cost more than 1 us, not less: a step that lands across a comparator or spike edge fails to converge and costs 100 Newton iterations (ngspice raises any lower limit to 100), and the 2 us runs moved the zero-input duty by 0.15 % of T against a run at reltol 1e-5. Range A now steps at most 1 us and range B 0.5 us.
- Solved from the steps measured at mid codes, a sample whose solution lay 6 codes away ended at 1.9 % of duty after trim, because a DAC's step varies with code. A solution more than two codes away is now probed again there, and solved with the steps corrected by the secant between the two probed points.
- In range B at ss_cold, 0.6 ms of settling left TRIREF moving 1.16 mV across one sample's held measurement (trim_b, sample 10, 2026-12-21). Range B now settles 1 ms before each measure.
- Started from the operating point with a working filter, the numerics bench's zero-input duty moved 0.135 % of T between its two settings, against 0.1 % allowed (numerics bench at tt, 2026-12-21). Runs of its zero-input deck with one setting changed at a time put 0.11 % on reltol and 0.05 % on the maximum step, and TRIREF differed by 0.5 mV between reltol 1e-3 and 1e-4 from the first half millisecond on, while the filter's differential output agreed within 0.01 mV. The edges themselves moved: the signal comparator's rising edge by 0.2 us and the square comparator's falling edge by 0.16 us, the others by under 0.05 us, so the comparators' internal nodes, which slew at a few nA, are where reltol 1e-3 loses accuracy. The earlier 0.03 % agreement came from ramped runs whose filter had stuck, so it did not count. Not fixed: a cure needs faster comparator nodes, which costs current, or a tighter tolerance, which costs simulation time. In the CI run of 2026-12-22 on commit 69c011f, whose only circuit change was in the spike converter, the same figure read 0.052 %, so the row is met, but by the solver's timesteps moving, not by any change to the comparators.

## Logic

- The stock flow stopped at clock-tree synthesis with its hold-buffer limit reached. A 1 ns clock uncertainty applied to hold as well as setup. The uncertainty is now 1 ns for setup and 0.05 ns for hold, and the SDC carries the 5 % derate, so the flow repairs against the sign-off condition.

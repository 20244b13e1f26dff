# huiband datasheet

huiband extracts the energy of one audio band for an always-on keyword-spotting front end. A bandpass biquad selects the band, a comparator slices it against a triangle wave, and an XOR gate rectifies the pulse train against a square wave from a second instance of the same comparator. An integrate-and-fire converter turns the XOR duty into spikes, and the logic counts them in 20 ms windows every 10 ms. Every block is at transistor level on SKY130 schematics. The core is not drawn yet, and the rows that are not met are listed in `signoff/pending`.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.8 V (1.62 to 1.98 V), one domain for analog and logic |
| INP, INN | input | Differential audio, 10 kOhm source a side, common mode 0.5 to 1.3 V, coupled by capacitors |
| IREF | input | PTAT reference current from the host, 5.0 nA at 27 C, sourced into the pin |
| RANGE | input | 0 selects range A (500 Hz), 1 selects range B (2 kHz) |
| CLK | input | 64.000 kHz host clock, rising edge used |
| RST_N | input | Active low; held low by the host until supply and IREF are up, and for at least 5 ms around every change of RANGE |
| DUTY[5:0] | input | Square-wave width trim, mid code 32 |
| DELAY[4:0] | input | Square-wave delay trim, mid code 16 |
| COUNT[12:0] | output | Window count, saturating |
| VALID | output | One CLK cycle high when COUNT holds a new 20 ms window, every 10 ms |

## Operation

A full-scale tone is one whose differential peak at the comparator is half the triangle's peak-to-peak. The XOR duty is then 1/pi. Counts are quoted in dB as 20 log10. The first window is valid 20 ms after RST_N is released, and it still holds the biquad's ring-up, so a level reading should use the windows after it.

Change RANGE only while RST_N is low, and hold it low for at least 5 ms. After a shorter pulse the biquad can stay without gain for several windows.

## Trimming

The trim codes are found once per die at the typical condition with zero input, and held at every other condition. DUTY moves the square wave's two edges apart and DELAY moves both later. Run the channel at mid codes, measure each CMP edge against its SQT edge, then move one code of each kind and measure the edge shifts again. The two codes follow from the 2-by-2 system of the edge errors and the measured steps, rounded to the neighbour that leaves the smaller duty. If the solution lies more than two codes from mid, measure the steps again near it, because a DAC's step varies along its range (0.5 to 0.96 % of T a DUTY code and 0.25 to 0.39 % of T a DELAY code over ten mismatch samples at tt).

## Known limitations

- The biquad does not start after a supply ramp. Its followers start cut off, because the bootstrap capacitors hold a wrong gate voltage at release, and after a supply ramp the biquad stays without gain and does not recover by itself. Every measurement below starts from the simulator's operating point, where the biquad is in its working state.
- The comparators' edges depend on the solver's tolerance by up to 0.2 us, so the zero-input duty is known to about 0.05 to 0.14 % of T (numerics bench at tt, CI runs of 2026-12-21 and 2026-12-22).
- The spike converter counts low at small levels, most at the slow corner. A firing that starts late in a short IN pulse finishes in the next one and loses the charge it put over its threshold, so against full scale a -20 dBFS tone counts about 0.6 dB low at tt, 1.9 dB low at ss_cold and 0.4 dB low at ff_hot (the converter alone, fed from the XOR with a 477 Hz tone's decisions for 60 ms at reltol 1e-4, 2026-12-22). The step from full scale to -20 dBFS therefore reads up to about 2 dB wide of 20 dB at the slow corner.

## Whole-channel figures

From the CI run of 2026-12-22 on commit 69c011f, schematic. Codes were computed at tt for each run's own sample.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Full-scale count, range A (window ending 20 ms) | 265 | 234 | 284 |
| Zero-input count, range A | 1 | 0 | 0 |
| Full scale over zero input, range A (dB) | 48.5 | 47.4 | 49.1 |
| Step full scale to -20 dBFS, range A (dB, window ending 30 ms, reltol 1e-4) | 20.24 (288 / 28) | | |
| Full-scale count, range B (window ending 20 ms) | 995 | | |
| Channel power at full scale, range A / B (nW) | 116.4 / 398.7 | | |
| TRIREF settled within 2 mV after release, range A / B (ms) | 1.63 / 0.85 | 2.13 / 0.98 | 1.11 / 0.84 |

## Offsets and trim

Ten fixed-seed mismatch samples for each range, schematic, from the same CI run.

| Figure | Range A | Range B |
|---|---|---|
| Zero-input duty before trim, mean at tt (% of T) | 4.14 | 4.54 |
| Input-referred offset before trim, sigma at tt (mV) | 8.57 | 8.56 |
| Zero-input duty after trim at tt, worst sample (% of T) | 0.30 | 0.42 |
| Offset after trim, sigma at tt (mV) | 0.47 | 0.50 |
| Duty with the tt codes held at ss_cold, worst sample (% of T) | 0.86 | 1.50 |
| Duty with the tt codes held at ff_hot, worst sample (% of T) | 0.86 | 0.63 |

## Block figures

From the same CI run, schematic, no mismatch, at the corner named. The biquad current and the comparator delays at tt and ff_hot come from block-level `signoff sim` runs of the filter and delay benches on 2026-12-21.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Biquad fc, range A / B (Hz) | 477 / 1828 | 425 / 1617 | 533 / 2077 |
| Biquad Q, range A / B | 3.09 / 3.18 | 3.05 / 3.03 | 3.04 / 3.12 |
| Full-scale compression, range A / B (dB) | 0.09 / 0.08 | 0.08 / 0.08 | 0.26 / 0.13 |
| Biquad current, range A / B (nA) | 10.3 / 40.9 | 9.4 / 36.9 | 11.8 / 46.8 |
| Passband noise below full scale, range A / B (dB, estimated from .noise) | 42.6 / 42.3 | 41.5 / 41.3 | 43.9 / 43.6 |
| Comparator delay on the triangle slope, range A / B (% of T) | 1.48 / 1.54 | 1.56 / 1.69 | 1.40 / 1.45 |
| Cross-kick between the comparators, range A / B (mV) | 0.12 / 0.17 | 0.10 / 0.15 | 0.15 / 0.21 |
| IAF full-scale count, range A / B | 317 / 1040 | 252 / 803 | 387 / 1293 |
| IAF full scale over -20 dBFS count, IN at two even pulses a triangle period, range A / B | 11.13 / 11.81 | 12.59 / 12.53 | 10.38 / 10.10 |
| IAF SPIKE pulse width, both ranges, fine step (ns) | 67 to 149 | 78 to 175 | 75 to 140 |
| IAF SPIKE rising edges beyond one a firing, IN from the XOR, SPIKE on the counter's flops, reltol 1e-5 and 1e-6, gear and trap | 0 | 0 | 0 |

The logic's timing comes from the stock OpenROAD flow on sky130hd with a 5 % derate: hold slack 0.62 ns at the slow corner and 0.15 ns at the fast corner, setup slack over 990 ns. OpenSTA reads 394 nW (range A) and 428 nW (range B) for the logic at full-scale spike rates, reported apart from the channel.

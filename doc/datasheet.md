# huiband datasheet

huiband extracts the energy of one audio band for an always-on keyword-spotting front end. It is a first cut on SKY130 schematics: every block is at transistor level, no layout is drawn yet, and the rows that are not met are listed in `signoff/pending`.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.8 V (1.62 to 1.98 V), one domain for analog and logic |
| INP, INN | input | Differential audio, 10 kOhm source a side, common mode 0.5 to 1.3 V, coupled by capacitors |
| IREF | input | PTAT reference current from the host, 5.0 nA at 27 C, sourced into the pin |
| RANGE | input | 0 selects range A (500 Hz), 1 selects range B (2 kHz) |
| CLK | input | 64.000 kHz host clock, rising edge used |
| RST_N | input | Active low, held low by the host until supply and IREF are up |
| DUTY[5:0] | input | Square-wave width trim, mid code 32 |
| DELAY[4:0] | input | Square-wave delay trim, mid code 16 |
| COUNT[12:0] | output | Window count, saturating |
| VALID | output | One CLK cycle high when COUNT holds a new 20 ms window, every 10 ms |

## Operation

A full-scale tone is one whose differential peak at the comparator is half the triangle's peak-to-peak. The XOR duty is then 1/pi, and the window count is designed for 300 in range A and 1200 in range B. Counts are quoted in dB as 20 log10. The first window is valid 20 ms after RST_N is released.

The trim codes are found at the typical corner with zero input and held at every corner. The code arithmetic measures each CMP and SQT edge at mid codes and the edge shift of one probe code of each kind, then solves for the two codes.

## Block figures

Schematic runs of `signoff sim` on 2026-12-20, no mismatch, at the corner named.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Biquad fc, range A / B (Hz) | 505 / 1921 | 438 / 1660 | 582 / 2223 |
| Biquad Q, range A / B | 3.08 / 3.12 | 3.02 / 3.03 | 3.02 / 3.13 |
| Biquad gain at fc (dB) | 26.3 | | |
| Full-scale compression, range A (dB) | 0.21 | 0.09 | 0.45 |
| Passband noise below full scale, range A (dB, from .noise) | 44.1 | 45.2 | 43.1 |
| Triangle servo overshoot, range A (%) | 2.9 | 0.4 | 8.9 |
| Comparator delay on the triangle slope, A / B (% of T) | 2.04 / 2.12 | 2.17 / 2.31 | 1.82 / 1.92 |
| IAF full-scale count, range A / B | 304 / 1104 | 252 / 928 | 380 / 1408 |
| DUTY step, range (% of T) | 0.84, -22.0 to +21.6 | | |
| DELAY step, range (% of T) | 0.42, -5.8 to +5.6 | | |

The logic's timing comes from the stock OpenROAD flow on sky130hd with a 5 % derate: hold slack 0.63 ns at the slow corner and 0.16 ns at the fast corner, setup slack over 990 ns. OpenSTA reads 385 nW (range A) and 418 nW (range B) for the logic at full-scale spike rates, reported apart from the channel.

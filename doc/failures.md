# Design failures

Each entry is a failure met while the design was built, with its cause and the fix that went in.

## Bias

- The range switches (high-Vt PMOS, 0.42 um wide) stopped ngspice with a model-parameter error at ss and 0 C, so every ss_cold bench that used the bias cell failed its operating point. The kit's models reject that width there. The switches are now 1 um wide.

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

## Logic

- The stock flow stopped at clock-tree synthesis with its hold-buffer limit reached. A 1 ns clock uncertainty applied to hold as well as setup. The uncertainty is now 1 ns for setup and 0.05 ns for hold, and the SDC carries the 5 % derate, so the flow repairs against the sign-off condition.

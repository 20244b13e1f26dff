* Triangle generator
.subckt triangle VDD VSS TRICLK RST_N IBIAS TRI TRIREF

* bias input
* Two PMOS units take the leg, so every unit copy below carries half of it.
XMB1 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB2 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58

* up current, always on
* 64 um2 per unit keeps the up/down mismatch inside the servo range.
XMPU UPD IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Small static switches, turned only by RST_N, so the source stays saturated and never disturbs IBIAS.
XMSU UPD RST_N TRI VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMSR UPD RSTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4

* NMOS bias
* Same unit as the up source, so the down current tracks it.
XMPR NBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
* W/L of 0.5 against the 0.021 of the tails sets the tail currents near IBIAS/32.
XMNR NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58

* down current, twice the up current, steered
* Two units trimmed to 7.7 um, which cancels the measured systematic excess of the sinks at tt.
* The idle half goes to VDD, so DNX moves by only a few hundred mV and the sink never leaves saturation.
XMND1 DNX NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=7.7 l=16 ad=2.23 as=2.23 pd=15.98 ps=15.98
XMND2 DNX NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=7.7 l=16 ad=2.23 as=2.23 pd=15.98 ps=15.98
XMSD TRI DN DNX VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
* An 8 um dump switch holds DNX near 1.1 V, close to the top of TRI, which keeps the charge step at each down edge small.
XMSV VDD DNB DNX VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.15 as=0.15 pd=1.6 ps=1.6

* integrating capacitor
* Sized with the pin loads for 200 mV peak-to-peak at the nominal leg current.
XCT TRI VSS sky130_fd_pr__cap_mim_m3_1 w=13 l=13

* mean follower, first section
* A fast section with about 15 mV of ripple, so the servo sees the mean with little delay.
* Tails are single 0.5/20 devices, the smallest current the NMOS bias gives without a stack. 0.42 um wide, the model does not converge at ss and 0 C.
* The 2/4 input pairs keep the offset near 2 mV, and the 1/8 loads sit well inside the headroom at 1.62 V.
XMT1 S1 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
XM1A D1 TRI S1 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1B MEAN MEAN S1 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1A D1 D1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1B MEAN D1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Sets the first follower's time constant near 1.5 periods.
XC1 MEAN VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* mean follower, second section
* Its time constant of about two periods takes the ripple below 2 mV on TRIREF.
XMT2 S2 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
XM2A D2 MEAN S2 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2B TRIREF TRIREF S2 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2A D2 D2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2B TRIREF D2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Sets the second follower's time constant near two periods.
XC2 TRIREF VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* servo transconductor
* Proportional, with its output straight into TRI, because TRI already integrates the imbalance.
* One tail unit sets a loop crossover near 0.4 of the first follower's pole, and a correction range of about 6 % of the up current.
XMT3 S3 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
XM3A D3 MID S3 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3B TRI MEAN S3 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP3A D3 D3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP3B TRI D3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* mid-supply reference
* Two high-Vt diodes of 40 um length, each in its own well, split VDD in half at about 0.3 nA (tt).
XMH1 H1 MID VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMH2 MID MID H1 VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.4 ps=1.4
XML1 L1 VSS MID MID sky130_fd_pr__pfet_01v8_hvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.4 ps=1.4
XML2 VSS VSS L1 MID sky130_fd_pr__pfet_01v8_hvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.4 ps=1.4
* Holds MID against the kick of the precharge switches.
XCM MID VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* precharge to mid-supply
* Half-micron switches, so their off-state leak is small against the pA-level divider.
XMRT TRI RSTB MID VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMRM MEAN RSTB MID VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMRR TRIREF RSTB MID VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4

* phase logic
* The down current stays on VDD while RST_N is low, so the first phase after release starts from the precharged mean.
* Minimum gates on full-swing inputs, with high-Vt PMOS for low leakage.
XMI1P RSTB RST_N VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMI1N RSTB RST_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMO1P NO TRICLK VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMO2P DN RSTB NO VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMO1N DN TRICLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMO2N DN RSTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMI2P DNB DN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMI2N DNB DN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4

* wire loads
CWT TRI VSS 5f
CWM MEAN VSS 3f
CWR TRIREF VSS 5f
CWB IBIAS VSS 3f
CWN NBIAS VSS 3f
CWH MID VSS 3f
.ends triangle

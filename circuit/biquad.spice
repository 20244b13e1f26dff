* Bandpass biquad
.subckt biquad VDD VSS INP INN OUTP OUTN IBIAS OUTCM

* leg diode, two PMOS units
* A unit (2/20) carries half the leg, 0.7 nA in range A. Long and 40 um2, because mirror mismatch moves fc directly.
XMPB1 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB2 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference branch, one unit
* The follower replica MNG sits on two diodes, so VB1 is one follower gate-source voltage above Y and the output common mode lands on Y.
XMPR VB1 IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Same size as M1 at half its current, which puts the outputs 25 mV below Y.
XMNG VB1 VB1 Y Y sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Standard Vt on top of the low-Vt Z diode gives Y about 0.8 V in range A.
XMNY Y Y Z VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Z unit (0.5/20), master of every NMOS source in the cell.
XMNZ Z Z VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58

* sources into D, two units a side
XMP1P DP IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1N DN IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* followers M1
* Wide, so they stay in weak inversion at 5 nA in range B. The p-well sits in a deep n-well and is tied to OUT, because body effect would add a transconductance that the gate bootstrap cannot cancel.
XM1P DP G1P OUTP OUTP sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM1N DN G1N OUTN OUTN sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* follower gate bootstrap
* CB over CB plus CG makes each gate follow 0.9 of its own output, so the follower sees a tenth of the swing and its effective gm/I is about 3 /V. The peak signal current of M1 stays near a fifth of its bias at full scale.
XCBP OUTP G1P sky130_fd_pr__cap_mim_m3_1 w=44 l=44
XCBN OUTN G1N sky130_fd_pr__cap_mim_m3_1 w=44 l=44
XCGP G1P VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCGN G1N VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* pseudo-resistor bias
* The gate lines take VB1 through subthreshold PMOS held just off by the VR diode. About 16 GOhm in range A puts the bootstrap corner near 2 Hz, and the conductance scales with the bias, so the corner tracks the range. Back-to-back diodes were tried first and left the operating point without a solution.
* Four units in series top VB1 up by the quarter unit that the VR branch takes from it.
XMPV1 VB1 IBIAS PV1 VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPV2 PV1 IBIAS PV2 VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPV3 PV2 IBIAS PV3 VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPV4 PV3 IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Very wide at a quarter unit, so VR holds the pseudo-resistors deep in subthreshold.
XMRD VR VR VB1 VB1 sky130_fd_pr__pfet_01v8 w=4 l=20 m=40 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Four Z units in series sink a quarter unit.
XMRS1 VR Z RS1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMRS2 RS1 Z RS2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMRS3 RS2 Z RS3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMRS4 RS3 Z VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
* High-Vt and small, so their capacitance stays under 2 % of CG. The well rides on VB1, so the junctions on the gate lines carry no reverse bias.
XMRP G1P VR VB1 VB1 sky130_fd_pr__pfet_01v8_hvt w=0.5 l=8 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMRN G1N VR VB1 VB1 sky130_fd_pr__pfet_01v8_hvt w=0.5 l=8 ad=0.15 as=0.15 pd=1.58 ps=1.58

* feedback pair M2 on the tail
* Weak inversion in both ranges. Its signal current is about three times the follower's, hence the larger bias of 3.6 nA a side. Width sets D about 0.15 V above OUT.
XM2P OUTP DP TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2N OUTN DN TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail source, eleven Z units
XMT TAIL Z VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 m=11 ad=0.15 as=0.15 pd=1.58 ps=1.58

* common-mode loop
* The tail is a fixed source, so the output loads follow the loop instead of a mirror. MC takes what the M2 pair leaves of the tail, and its diode sets three times that into each output. A rising tail node starves MC and with it the loads, which pins the common mode at every corner.
XMC CMG Y TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Short PMOS keep the mirror pole above 10 kHz. With 1/20 devices the loop pole fell into the band and the common mode oscillated.
XMPD CMG CMG VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP3P OUTP CMG VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 m=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP3N OUTN CMG VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 m=3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cross-coupled pair on D
* A twelfth-unit tail gives about 1 nS, which raises Q by a tenth. The pair would need about eight times that to cancel the damping, so it cannot make the filter oscillate.
XM3P DP DN S3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
XM3N DN DP S3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMT301 S3 Z T31 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMT302 T31 Z T32 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMT303 T32 Z T33 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMT304 T33 Z T34 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMT305 T34 Z T35 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMT306 T35 Z T36 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMT307 T36 Z T37 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMT308 T37 Z T38 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMT309 T38 Z T39 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMT310 T39 Z T310 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMT311 T310 Z T311 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMT312 T311 Z VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58

* input capacitors, crossed so that the band is non-inverting
* C1 and C2 set fc near 500 Hz and Q near 3 with gm2 about 25 times the bootstrapped gm1. The peak gain is about 20 (26 dB).
XC1P INN DP sky130_fd_pr__cap_mim_m3_1 w=68 l=68
XC1N INP DN sky130_fd_pr__cap_mim_m3_1 w=68 l=68

* output capacitors
XC2P OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45
XC2N OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* quiet common-mode reference
RCM OUTCM Y 1

* wire loads
CWIB IBIAS VSS 10f
CWVB VB1 VSS 5f
CWY Y VSS 5f
CWZ Z VSS 10f
CWT TAIL VSS 5f
CWCM CMG VSS 10f
CWDP DP VSS 5f
CWDN DN VSS 5f
CWOP OUTP VSS 10f
CWON OUTN VSS 10f
.ends biquad

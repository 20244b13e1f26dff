* Bandpass biquad
.subckt biquad VDD VSS INP INN OUTP OUTN IBIAS OUTCM RST_N

* leg diode
XMPB1 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; PMOS unit, 40 um2 because mirror mismatch moves fc directly
XMPB2 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; PMOS unit

* reference branch
XMPR VB1 IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; PMOS unit
XMNG VB1 VB1 Y Y sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; follower replica at half M1's current density, puts the outputs about 20 mV below Y
XMNY Y Y Z VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; standard Vt on the low-Vt Z diode, Y near 0.8 V in range A
XMNZ Z Z VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; Z unit, master of every NMOS source

* pseudo-resistor bias
* Four units in series top VB1 up by the quarter unit that the VR branch takes from it.
XMPV1 VB1 IBIAS PV1 VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; PMOS unit
XMPV2 PV1 IBIAS PV2 VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; PMOS unit
XMPV3 PV2 IBIAS PV3 VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; PMOS unit
XMPV4 PV3 IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; PMOS unit
XMRD VR VR VB1 VB1 sky130_fd_pr__pfet_01v8 w=160 l=20 ad=46.4 as=46.4 pd=320.58 ps=320.58 ; very wide at a quarter unit, holds the pseudo-resistors deep in subthreshold
XMRS1 VR Z RS1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; Z unit, four in series sink a quarter unit
XMRS2 RS1 Z RS2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; Z unit
XMRS3 RS2 Z RS3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; Z unit
XMRS4 RS3 Z VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; Z unit

* pseudo-resistors
* Eight subthreshold devices in series take each gate line to VB1 at 10 to 30 pS, with an eighth of the gate swing across each.
* One device alone carried 5 % of CG's current at fc, which raised Q by an eighth through the bootstrap, and its conductance fell with the signal, which was most of the compression.
* The wells ride on VB1, so the junctions carry no bias and the solver's gmin pulls toward the right level.
XMRP1 G1P VR RP1 VB1 sky130_fd_pr__pfet_01v8_hvt w=0.5 l=8 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; high Vt and small, little capacitance on G1
XMRP2 RP1 VR RP2 VB1 sky130_fd_pr__pfet_01v8_hvt w=0.5 l=8 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; as XMRP1
XMRP3 RP2 VR RP3 VB1 sky130_fd_pr__pfet_01v8_hvt w=0.5 l=8 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; as XMRP1
XMRP4 RP3 VR RP4 VB1 sky130_fd_pr__pfet_01v8_hvt w=0.5 l=8 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; as XMRP1
XMRP5 RP4 VR RP5 VB1 sky130_fd_pr__pfet_01v8_hvt w=0.5 l=8 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; as XMRP1
XMRP6 RP5 VR RP6 VB1 sky130_fd_pr__pfet_01v8_hvt w=0.5 l=8 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; as XMRP1
XMRP7 RP6 VR RP7 VB1 sky130_fd_pr__pfet_01v8_hvt w=0.5 l=8 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; as XMRP1
XMRP8 RP7 VR VB1 VB1 sky130_fd_pr__pfet_01v8_hvt w=0.5 l=8 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; as XMRP1
XMRN1 G1N VR RN1 VB1 sky130_fd_pr__pfet_01v8_hvt w=0.5 l=8 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; as XMRP1
XMRN2 RN1 VR RN2 VB1 sky130_fd_pr__pfet_01v8_hvt w=0.5 l=8 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; as XMRP1
XMRN3 RN2 VR RN3 VB1 sky130_fd_pr__pfet_01v8_hvt w=0.5 l=8 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; as XMRP1
XMRN4 RN3 VR RN4 VB1 sky130_fd_pr__pfet_01v8_hvt w=0.5 l=8 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; as XMRP1
XMRN5 RN4 VR RN5 VB1 sky130_fd_pr__pfet_01v8_hvt w=0.5 l=8 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; as XMRP1
XMRN6 RN5 VR RN6 VB1 sky130_fd_pr__pfet_01v8_hvt w=0.5 l=8 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; as XMRP1
XMRN7 RN6 VR RN7 VB1 sky130_fd_pr__pfet_01v8_hvt w=0.5 l=8 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; as XMRP1
XMRN8 RN7 VR VB1 VB1 sky130_fd_pr__pfet_01v8_hvt w=0.5 l=8 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; as XMRP1

* follower gate bootstrap
* Each gate follows about 0.96 of its own output, so the follower sees a 26th of the swing and acts with a 26th of its transconductance.
XCBP OUTP G1P sky130_fd_pr__cap_mim_m3_1 w=52 l=52
XCBN OUTN G1N sky130_fd_pr__cap_mim_m3_1 w=52 l=52
XCGP G1P VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCGN G1N VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* followers
* The p-well sits in a deep n-well tied to OUT, because body effect would add a transconductance that the bootstrap does not reduce.
XM1P DP G1P OUTP OUTP sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; wide, weak inversion in both ranges
XM1N DN G1N OUTN OUTN sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; matched to XM1P

* feedback pair on the tail
* Its gate-source voltage is the drain headroom of M1 and M2 together, about 0.2 V each, and each drain swings with the output.
XM2P OUTP DP TAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; standard Vt and narrow for that headroom, still weak inversion
XM2N OUTN DN TAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matched to XM2P

* tail, eleven Z units
XMT1 TAIL Z VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; Z unit
XMT2 TAIL Z VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; Z unit
XMT3 TAIL Z VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; Z unit
XMT4 TAIL Z VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; Z unit
XMT5 TAIL Z VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; Z unit
XMT6 TAIL Z VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; Z unit
XMT7 TAIL Z VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; Z unit
XMT8 TAIL Z VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; Z unit
XMT9 TAIL Z VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; Z unit
XMT10 TAIL Z VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; Z unit
XMT11 TAIL Z VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; Z unit

* common-mode loop
* MC takes what the M2 pair leaves of the tail, and the D sources carry twice that. A rising D common mode starves MC and with it the sources, which holds D against the charge that C1 brings in with the input common mode.
* The loop leaves out the bootstrapped followers, so a 100 mV input step moves the output common mode by about 50 mV, with no overshoot.
* With the sources on IBIAS and the loads on MC, the same step had taken the outputs 280 mV down and rung for 10 ms.
XMC CMG Y TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; keeps TAIL 0.2 to 0.4 V under the outputs, the headroom of M2
XMPD CMG CMG VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; short, keeps the CMG pole far above the loop's crossover

* sources into D, two a side
XMP1P1 DP CMG VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matched to XMPD
XMP1P2 DP CMG VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matched to XMPD
XMP1N1 DN CMG VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matched to XMPD
XMP1N2 DN CMG VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matched to XMPD

* output loads, one unit a side
* They lift M2 a unit above M1, because M2 carries about three times the follower's signal current.
XMP3P OUTP IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; PMOS unit
XMP3N OUTN IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; PMOS unit

* cross-coupled pair on D
* A twelfth-unit tail raises Q by about an eighth. Cancelling the damping would take several times that, so the pair cannot make the filter oscillate.
XM3P DP DN S3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; small, deep weak inversion at a few tens of pA
XM3N DN DP S3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; matched to XM3P
XMT301 S3 Z T31 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; Z unit, twelve in series
XMT302 T31 Z T32 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; Z unit
XMT303 T32 Z T33 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; Z unit
XMT304 T33 Z T34 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; Z unit
XMT305 T34 Z T35 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; Z unit
XMT306 T35 Z T36 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; Z unit
XMT307 T36 Z T37 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; Z unit
XMT308 T37 Z T38 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; Z unit
XMT309 T38 Z T39 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; Z unit
XMT310 T39 Z T310 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; Z unit
XMT311 T310 Z T311 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; Z unit
XMT312 T311 Z VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; Z unit

* input capacitors, crossed so that the band is non-inverting
* C1 and C2 set fc near 500 Hz and Q near 3 with M2 about 20 times the bootstrapped follower. The peak gain is about 19 (25.7 dB).
XC1P INN DP sky130_fd_pr__cap_mim_m3_1 w=63.9 l=63.9
XC1N INP DN sky130_fd_pr__cap_mim_m3_1 w=63.9 l=63.9

* output capacitors
XC2P OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=45.2 l=45.2
XC2N OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=45.2 l=45.2

* quiet common-mode reference
* A replica follower on VB1 at M1's current density sits at the outputs' common mode and carries none of their signal.
XMNO VDD VB1 OUTCM OUTCM sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; M1's current density at one Z unit, p-well on OUTCM as M1's on OUT
XMNS OUTCM Z VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; Z unit
XCO OUTCM VSS sky130_fd_pr__cap_mim_m3_1 w=44 l=44 ; 3.9 pF holds each comparator kick under half a millivolt

* power-up reset of the follower gates
* While RST_N is low both lines are tied to VB1. The switches sit in the VB1 well, and once off their
* gates are about 0.5 V above VB1, so they leak nothing of note. This does not yet bring the filter up
* after a supply ramp: VB1 cannot charge the bootstrap capacitors before release, and the follower
* then starts cut off, with its outputs near 0.42 V and no gain for tens of ms.
XMSGP G1P RST_N VB1 VB1 sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMSGN G1N RST_N VB1 VB1 sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; matched to XMSGP

* wire loads
CWIB IBIAS VSS 10f
CWVB VB1 VSS 10f
CWY Y VSS 5f
CWZ Z VSS 10f
CWT TAIL VSS 5f
CWCM CMG VSS 10f
CWDP DP VSS 5f
CWDN DN VSS 5f
CWOP OUTP VSS 10f
CWON OUTN VSS 10f
CWOC OUTCM VSS 10f
.ends biquad

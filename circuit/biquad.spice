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
XMRD VR VR VB1 VB1 sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; wide at a quarter unit, holds the pseudo-resistors deep in subthreshold; short, so VR has a small capacitance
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

* start-up
* After a supply ramp the outputs, the gate lines, D and VR are far from their levels, and the bias
* takes up to about 1.5 ms (range A) to arrive. Each gate line stores G1 - OUT on CB, and after release
* an error e in it moves OUT by about 28 e, so the gate lines must be let go only once the core has
* set OUT itself at its own working current.
* Phase 1 runs from RST_N low until the first timer ends (XO rises): OUT is tied to a strong copy of
* OUTCM, Y and Z to a strong copy of the VB1 branch, and VR is pulled down.
* Phase 2 runs until the second timer ends (X rises): only the gate lines stay on the strong copy of
* VB1, so the follower loop sets OUT at its working current. Both timers run on Z units, so they wait
* for the bias and are four times shorter in range B.
* Once X is high, every helper sits at a rail with no current path, and its switches block.

* first timer
XMTP CT RST_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; precharge, reset only
XMTE CT RST_N TS1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMTS1 TS1 Z TS2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; Z unit, two in series discharge CT at half a unit
XMTS2 TS2 Z VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; Z unit
XCT CT VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 0.2 pF, phase 1 ends about 2 ms after the bias arrives in range A

* first detector
* XO rises once CT falls below an NMOS threshold. XMOF2 then empties CT, which makes the edge regenerative.
XMOA XO CT VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMOP XO IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; quarter unit, limits the current of the slow edge
XMOF2 CT XO VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMIP XOB XO IP1 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMIS IP1 IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; quarter unit, no crowbar current while XO moves
XMIN XOB XO VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58

* second timer
XMUP CU XO VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; precharge until XO rises
XMUE CU XO US1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMUS1 US1 Z US2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; Z unit, two in series
XMUS2 US2 Z VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; Z unit
XCU CU VSS sky130_fd_pr__cap_mim_m3_1 w=9 l=9 ; 0.16 pF, phase 2 about 0.8 ms in range A

* second detector
XMGA X CU VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMGP X IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; quarter unit
XMGF CU X VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMJP XB X JP1 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMJS JP1 IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; quarter unit
XMJN XB X VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58

* strong copy of the VB1 branch
* Four times the current in four times the devices puts VH within a few millivolts of VB1.
* The sources must stay long: shorter devices of the same ratio gave two to five times the current.
XMHS PH IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; PMOS unit, four
XMHE VH X PH PH sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMHG VH VH YH YH sky130_fd_pr__nfet_01v8_lvt w=4 l=2 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as XMNG, four
XMHY YH YH ZH VSS sky130_fd_pr__nfet_01v8 w=2 l=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as XMNY, four
XMHZ ZH ZH VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 m=4 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; Z unit, four
XMHP VH X VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMHPY YH X VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMHPZ ZH X VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58

* phase 1 ties of Y and Z
* Long, because once off they hold Y and Z against a parked copy, and a short device leaked tens of pA at ff_hot.
XMHYT Y XOB YH VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMHZT Z XOB ZH VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58

* strong copy of OUTCM
XMOR OD XO VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMOE OD XO VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOF OD VH OH OH sky130_fd_pr__nfet_01v8_lvt w=2 l=2 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as XMNO, four
XMOS OH Z VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 m=4 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; Z unit, four

* phase 1 output ties
* The NMOS halves are long for the same leakage reason as the Y and Z ties.
XMOTP OUTP XO OH OUTP sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMOTN OUTN XO OH OUTN sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMONP OUTP XOB OH VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMONN OUTN XOB OH VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58

* phase 1 pull-down of VR
* VR follows VB1 up during the ramp and would take milliseconds to come down on its quarter unit.
* One Z unit takes it about 60 mV under its level, and it comes back within phase 2.
XMVS VR XOB VS1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMVZ VS1 Z VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; Z unit

* gate line hold
* The switches sit in the VB1 well. Once off, their gates are well above both sides, so they leak nothing of note.
XMSGP G1P X VH VB1 sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMSGN G1N X VH VB1 sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58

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
CWVH VH VSS 10f
CWOH OH VSS 10f
CWX X VSS 5f
CWXO XO VSS 5f
CWXB XB VSS 5f
CWXOB XOB VSS 10f
.ends biquad

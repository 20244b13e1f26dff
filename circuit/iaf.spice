* Integrate-and-fire converter
.subckt iaf VDD VSS IN IBIAS SPIKE

* bias input
XMB1 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 16 um2 unit, half the leg
XMB2 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; second unit

* charging current, steered by IN
XMM PM IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; one unit, half the leg sets the gain
* Both steering devices are high-Vt PMOS with their gates at VSS when on, so PM sits at one level in both states.
XMSM P INB PM VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; small drain on the detector node
XMSD VSS IN PM VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; matches XMSM
XMIP INB IN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; minimum, IN is full-swing
XMIN INB IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; minimum

* threshold reference
* A stack of eight units is one long, dense device built from the same 1 x 2 um units as XMT.
* XMT sees G at its gate and the membrane at its source, so it stops passing the charging current
* when the membrane reaches kT/q ln(density ratio), about 90 mV. That level is PTAT like IREF
* and holds no threshold voltage, so the spike rate I/(C V) stays flat over process and temperature.
XMG G IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; one unit, half the leg
XMD1 G G D1 VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stack unit
XMD2 D1 G D2 VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stack unit
XMD3 D2 G D3 VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stack unit
XMD4 D3 G D4 VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stack unit
XMD5 D4 G D5 VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stack unit
XMD6 D5 G D6 VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stack unit
XMD7 D6 G D7 VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stack unit
XMD8 D7 G VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stack unit, ratio 16 to XMT
* The membrane ramp couples into G through the gate of XMT, so G is held by 200 fF.
XCG G VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; coupled step near 1 mV

* threshold device and cascode
XMT DET G MEM VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; two stack units wide, same length
* XMC keeps the detector node P at the membrane level until XMT saturates, then lets P rise on the whole
* current while DET moves only a few kT/q. Charge left on DET flows into the membrane after the reset.
XMC P G DET VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; saturates after XMT

* membrane
XCM MEM VSS sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6 ; 300 spikes a window at full scale, range A, tt

* detector
XMPB R IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.15 as=0.15 pd=1.6 ps=1.6 ; an eighth of the leg
XMK KS P VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; trips near 0.35 V on P
* While IN is low, R is held high and XMK is cut, so a hold freezes the detector and
* the only DC state of the loop is the idle one.
XMKI R IN KS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; on the drain side, so KS can't float into XMK
XMPI R IN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; minimum
XMF P R FS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; positive feedback onto P, low leakage
* The feedback is current-limited from IBIAS, so the reset of P wins even while Q is still rising.
* Cutting it from FIRE instead made runt spikes, because the cut stalls P before the latch has set.
XMFS FS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; about 8 leg units

* firing latch
XM1P FIRE R VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; minimum, R snaps over
XM1N FIRE R VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; minimum

* Q = NOR(CLR, QB)
XMQP1 QX CLR VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.5 ad=0.23 as=0.23 pd=2.2 ps=2.2 ; long, CLR edge is slow
XMQP2 Q QB QX VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.23 as=0.23 pd=2.2 ps=2.2 ; doubled for the stack
XMQN1 Q CLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; long, CLR edge is slow
XMQN2 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; minimum

* QB = NOR(FIRE, Q)
XMBP1 BX FIRE VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.23 as=0.23 pd=2.2 ps=2.2 ; doubled for the stack
XMBP2 QB Q BX VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.23 as=0.23 pd=2.2 ps=2.2 ; doubled for the stack
XMBN1 QB FIRE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; minimum
XMBN2 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; minimum

* reset delay
XMD1P QD Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; long, sets most of the reset time
XMD1N QD Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; long
XMD2P CLR QD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; drives two long gates only
XMD2N CLR QD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; drives two long gates only

* membrane and detector reset
* Stacked through RM, so the off-state leak during a hold is negligible against the membrane current.
XMRA MEM Q RM VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.6 ps=3.6 ; empties the membrane in well under 1 ns
XMRD P Q RM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; P is small
XMRB RM Q VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.6 ps=3.6 ; matches XMRA
* Dummy driven from QB returns the channel charge that XMRA and XMRD leave behind when Q falls.
XMRC MEM QB MEM VSS sky130_fd_pr__nfet_01v8 w=0.96 l=0.15 ad=0.28 as=0.28 pd=2.5 ps=2.5 ; half of XMRA plus half of XMRD
* R is restored from QD, one stage after Q, so the latch has set before its own cause goes away.
XMRP R QD VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; minimum

* output
XMOP SPIKE QB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.23 as=0.23 pd=2.2 ps=2.2 ; doubled for a balanced edge
XMON SPIKE QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; minimum

* wire loads
CWM MEM VSS 3f
CWD DET VSS 0.5f
CWP P VSS 0.5f
CWB IBIAS VSS 3f
CWS SPIKE VSS 5f
.ends iaf

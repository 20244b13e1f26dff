* Integrate-and-fire converter
.subckt iaf VDD VSS IN IBIAS SPIKE

* bias input
* Two 16 um2 units take the leg, so each copy below carries half of it.
XMB1 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB2 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* membrane current, steered by IN
* One unit copies half the leg, which sets the gain with the membrane capacitor.
XMM1 PM IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* High-Vt PMOS steering keeps PM at one voltage in both states, so no charge lump reaches the membrane at the IN edges.
XMSM MEM INB PM VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMSD VSS IN PM VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
* Minimum inverter on a full-swing input, high-Vt PMOS for low leakage.
XMIP INB IN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMIN INB IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4

* membrane capacitor
* Sized with the node parasitics for 47 kHz of spikes while IN is high, at the tt leg current.
XCM MEM VSS sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95

* threshold, current comparator with positive feedback
* The reference is an eighth of the leg, so the stage draws at most that while the membrane sits near threshold.
XMR DET IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.15 as=0.15 pd=1.6 ps=1.6
* Narrow and 1 um long, for a threshold near 0.35 V and enough current to pull DET down hard once the feedback acts.
XMT DET MEM NT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
* Cut while the latch is set, so the DET pull-up never fights the threshold device.
* Both cut switches are small, fast and in series, where their leakage does not matter.
XMTS NT RELEASE NI VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.23 as=0.23 pd=2.2 ps=2.2
* Also cut while IN is low, so DET sits at VDD and the feedback can't creep the membrane up during a hold.
XMTI NI IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.23 as=0.23 pd=2.2 ps=2.2
* Standard Vt, so it turns on hard before DET reaches the FIRE threshold, and 0.5 um long to keep its hold leakage low.
XMF MEM DET FBS VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The feedback is cut as soon as FIRE rises, so the membrane is never charged to the rail.
XMFS FBS FIRE VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.23 as=0.23 pd=2.2 ps=2.2
* Minimum inverter, because DET only moves slowly in the last few ns before the snap.
XMDP FIRE DET VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMDN FIRE DET VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
* QB kicks DET down as soon as FIRE starts to rise, so DET and FIRE snap over together.
* The kick is capacitive, so it forms no DC latch and the only DC state is FIRE low.
XCK QB DET sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5

* reset latch
* Q = NOR(CLR, QB), QB = NOR(FIRE, Q). With CLR a delayed copy of Q the only DC state is Q low.
* Minimum NOR gates, PMOS doubled for the series stack, high-Vt PMOS for low leakage.
XMQP1 QX CLR VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.23 as=0.23 pd=2.2 ps=2.2
XMQP2 Q QB QX VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.23 as=0.23 pd=2.2 ps=2.2
XMQN1 Q CLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMQN2 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMBP1 BX FIRE VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.23 as=0.23 pd=2.2 ps=2.2
XMBP2 QB Q BX VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.23 as=0.23 pd=2.2 ps=2.2
XMBN1 QB FIRE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMBN2 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4

* membrane and detector reset
* Stacked pair, so the off-state leak is negligible against the membrane current during a hold.
* 1.5 um wide, so it overpowers the feedback device at once and the reset cannot stall half way.
XMRA MEM Q RM VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.6 ps=3.6
XMRB RM Q VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.6 ps=3.6
* Dummy driven from SPB cancels the charge that the falling reset gate pulls out of the membrane.
XMRC MEM SPB MEM VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.35 ad=0.44 as=0.44 pd=3.6 ps=3.6
* Driven from the first 1 um delay stage, so the latch has settled before its own reset removes FIRE.
XMRD DET RELEASE VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4

* one-shot delay
* Four 1 um inverters hold the reset for a few ns, longer than the membrane discharge and the DET recovery.
XMD1P RELEASE Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMD1N RELEASE Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMD2P D2 RELEASE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMD2N D2 RELEASE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMD3P D3 D2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMD3N D3 D2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMD4P CLR D3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMD4N CLR D3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4

* output buffer
* Two minimum stages, the second with a doubled PMOS for a balanced edge into the wire.
XMO1P SPB Q VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMO1N SPB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMO2P SPIKE SPB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.23 as=0.23 pd=2.2 ps=2.2
XMO2N SPIKE SPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4

* wire loads
CWM MEM VSS 3f
CWB IBIAS VSS 3f
CWS SPIKE VSS 5f
.ends iaf

* Integrate-and-fire converter
.subckt iaf VDD VSS IN IBIAS SPIKE

* bias diode and charging source
XMB IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; leg diode
XMC M1 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same as the diode, so Ic is the leg in both ranges
XMCC PM G M1 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.6 ps=1.6 ; cascode, keeps the source's drain off PM

* steering by IN
* The pair shares PM as its source, and whichever side is on passes the current in saturation,
* so PM sits one source-gate drop above VSS in both states. It holds no charge to share with P
* when IN rises. The wells sit on PM, so the drain on P sees a few hundred mV of well bias
* rather than the supply.
XMIP INB IN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6 ; minimum, IN is full-swing
XMIN INB IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; minimum
XMS P INB PM PM sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6 ; minimum, little overlap onto P
XMD VSS IN PM PM sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6 ; same as XMS, so PM holds one level

* threshold reference
XMG1 G IBIAS GS VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; two in series, about a fifth of the leg
XMG2 GS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; second unit
XMR1 G G GR VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6 ; long, sets the density ratio to XMT
XMR2 GR G VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6 ; second unit
XCG G VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; holds G against the swing of P

* threshold device
* XMT has its source on the membrane, so it stops passing Ic once MEM reaches
* Ut ln(density ratio x current ratio), near 130 mV. That level is PTAT like the leg.
XMT P G MEM VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.6 ps=24.6 ; wide, also empties P quickly once MEM is reset

* membrane and reset
XCM MEM VSS sky130_fd_pr__cap_mim_m3_1 w=7.3 l=7.3 ; about 305 spikes a window at full scale, range A, tt
XMZ MEM SPIKE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; resets MEM to VSS, slow enough that K is down first

* detector
XMK K P VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; wide, holds K down against the timer in range B
* The keeper is cut as KB rises, so K and KB have no resting state in between.
XMKS KS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; weak keeper, one leg unit
XMKC K KB KS VDD sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.6 ps=1.6 ; keeper switch

* early kick
* As K passes about 1 V, still above the inverter's window, H2 empties into PM and, while
* IN is high, into P. The path closes again once SPIKE is up, so it cannot fire a
* second time while the timer raises K.
XMH2 H2 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; recharges H2 between spikes
XMKF X2 K H2 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.6 ps=1.6 ; regular Vt, an lvt device leaks 1.6 nA at ff_hot
XMKW PM SPIKE X2 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.6 ps=1.6 ; opens the path only before SPIKE rises

* hold
* While SPIKE is high, H is tied to P. It follows P down once the membrane is reset and
* recovers only slowly afterwards, so the timer pass stays open until K is back at VDD.
XMH H IBIAS VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; one leg unit
XMF P SPIKE H VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; drain at VDD when off, so not minimum length

* reset timer
* The lvt device runs in strong inversion on the high-Vt diode's gate voltage, so its
* current grows only 1.4 times when the leg grows four times between ranges.
XML Y IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=18 ad=0.15 as=0.15 pd=1.6 ps=1.6 ; a tenth shorter than at l = 20, which offsets the finger capacitors' load on KB in the reset width
XMPT K H Y VDD sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.6 ps=1.6 ; high Vt, opens only when H is well down

* output
* A firing that starts late in an IN pulse can slow down when IN falls, with K part-way
* down. The reset, hold and kick switches and the logic therefore take SPIKE from a buffer
* behind KB, so they see either a whole pulse or none, never a slow edge that half resets MEM.
* SPIKE closes the hold switch, and K then falls within a fraction of a nanosecond. Through the
* long inverter's gate charge that fall pulls KB down by about 0.3 V, just after the buffer has
* switched, so SPIKE would fall again for half a nanosecond and clock the counter twice. The
* finger capacitors from SPIKE lift KB as SPIKE rises, ahead of that fall, and push it down as
* SPIKE falls, so both edges of KB are regenerative.
XMOP KB K VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.5 l=2 ad=0.15 as=0.15 pd=1.6 ps=1.6 ; long, limits the crossover current
XMON KB K VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; long, also loads K for the timer
XMBP1 SB KB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6 ; minimum, KB moves fast once past the keeper
XMBN1 SB KB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; minimum
XMBP2 SPIKE SB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6 ; minimum, drives the counter's three clock pins
XMBN2 SPIKE SB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; minimum
XCF1 KB SPIKE VSS sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield ; 0.78 fF; one alone still let SB bounce 0.25 V at ff_hot
XCF2 KB SPIKE VSS sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield ; second unit; with both, KB stays above 1.0 V once SPIKE is up, at every corner

* wire loads
CWM MEM VSS 3f
CWP P VSS 0.5f
CWG G VSS 2f
CWK K VSS 1f
CWKB KB VSS 1f
CWB IBIAS VSS 3f
CWS SPIKE VSS 5f
.ends iaf

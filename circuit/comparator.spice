* Differential-difference comparator
.subckt comparator VDD VSS INP INN TRI TRIREF IBIAS TRIMP TRIMN OUT

* bias
XMPB IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; leg diode, long for a quiet gate line
XMPN NB IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one unit into the NMOS diode
XMNB NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NMOS unit diode

* tails, four units each
* Equal tails keep both pairs at the same gm, so the input and the triangle are weighed one to one.
XMT1 T1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; four units
XMT2 T2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; four units

* signal pair, INP pulls the output side
XM1P Y INP T1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low Vt for the biquad's 0.77 V common mode, 16 um2 for offset, narrow for a small drain on Y
XM1N X INN T1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matched to XM1P

* triangle pair, TRIREF pulls the output side
XM2R Y TRIREF T2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same as the signal pair
XM2T X TRI T2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matched to XM2R

* mirror load
* Y is the only high-impedance node before the decision, and its capacitance over the pair's output conductance sets most of the delay. The load is kept at 2 um2 for a small drain, which nearly doubles the offset sigma (about 7 mV against 4 mV with 8 um2).
XMLX X X VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small drain on Y, long enough to match
XMLY Y X VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matched to XMLX

* Y clamps
* While Z is high, the follower feeds the pair's current into Y once Y is one Vgs below Z, so Y rests a few mV below the gain stage's trip point and the rising triangle edge starts from there. While Z is low, the diode to X holds Y within about 0.3 V of X.
XMFN VDD Z Y VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; minimum, its gate-source capacitance is Miller capacitance on Y
XMCY Y Y X VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; small, adds little to Y

* hysteresis
* About a tenth of a unit is steered by ZB into Y or X, which gives 4 mV of hysteresis at the triangle pair. The Y switch is a PMOS driven by ZB, so its overlap kicks Y the way it is already going when the output flips. The long current source is split into 10 um sections, because nfet_01v8 with long channels at minimum width does not converge at ss and 0 C.
XMH1 TH NB TH2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.15 as=0.15 pd=1.6 ps=1.6 ; four long devices in series set the small current
XMH2 TH2 NB TH3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.15 as=0.15 pd=1.6 ps=1.6 ; in series with XMH1
XMH3 TH3 NB TH4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.15 as=0.15 pd=1.6 ps=1.6 ; in series with XMH1
XMH4 TH4 NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.15 as=0.15 pd=1.6 ps=1.6 ; in series with XMH1
XMHY Y ZB TH VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; switch only, minimum for a small load on Y
XMHX X ZB TH VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; switch only

* gain stage
XMG Z Y VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; small gate on Y, trips near the load's gate voltage
XMGN Z NB VSS VSS sky130_fd_pr__nfet_01v8 w=3.4 l=4 ad=0.99 as=0.99 pd=7.38 ps=7.38 ; 3.4 units, sets the falling slew of Z within the current budget

* output stage
* The MIM from OUT back to Z snaps the edge once the inverters have gain, so the first inverter conducts only briefly.
XMAP ZB Z VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; stronger than XMAN, so ZB moves early while Z falls from its clamped high level
XMAN ZB Z VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; long, limits crossover current
XMBP OUT ZB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; minimum, drives the XOR
XMBN OUT ZB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; minimum, drives the XOR
XCF OUT Z sky130_fd_pr__cap_mim_m3_1 w=1 l=1 ; minimum MIM, enough loop gain for the snap

* trim inputs, the two sides of the load
RTP TRIMP Y 1
RTN TRIMN X 1

* wire loads
CWX X VSS 2f
CWY Y VSS 1f
CWZ Z VSS 1f
CWNB NB VSS 3f
CWOUT OUT VSS 3f
.ends comparator

* Differential-difference comparator
.subckt comparator VDD VSS INP INN TRI TRIREF IBIAS OUT

* bias
XMPB IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; leg diode, long for a quiet gate line
XMPN NB IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one unit into the NMOS diode
XMNB NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NMOS unit diode

* tails, four units each
* Equal tails keep both pairs at the same gm, so the input and the triangle are weighed one to one.
XMT1 T1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; four units
XMT2 T2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; four units

* signal pair, INP pulls the output side
XM1P Y INP T1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low Vt for 0.5 V common mode, 16 um2 for offset, narrow for a small drain
XM1N X INN T1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matched to XM1P

* triangle pair, TRIREF pulls the output side
XM2R Y TRIREF T2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same as the signal pair
XM2T X TRI T2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matched to XM2R

* mirror load
* Load mismatch counts twice at the input, so the load is as large as its mirror pole allows.
XMLX X X VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 8 um2 for offset
XMLY Y X VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matched to XMLX

* output clamp
* Y is held within about 0.3 V of X, so it starts near the decision level when the triangle crosses.
XMCY Y Y X VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; small, adds little to Y
XMCX X X Y VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; small, adds little to Y

* hysteresis
* About a twentieth of a unit steered by the output gives near 1.5 mV of hysteresis at the triangle pair. The long device is split into 10 um sections, because the 20 um bin does not converge at ss and 0 C.
XMH1 TH NB TH2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; four long devices in series set the small current
XMH2 TH2 NB TH3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; in series with XMH1
XMH3 TH3 NB TH4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; in series with XMH1
XMH4 TH4 NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; in series with XMH1
XMHY Y OUT TH VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; switch only
XMHX X ZB TH VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; switch only

* gain stage
* Four units against a PMOS of the load's W/L, so it balances at the load's own gate voltage.
XMG Z Y VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.6 ps=1.6 ; small gate on Y for speed
XMGN Z NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; four units, sets the falling slew of Z

* output stage
* The first inverter is long to limit its crossover current while Z ramps. The MIM from OUT back to Z snaps the edge once the inverters have gain.
XMAP ZB Z VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; long, limits crossover current
XMAN ZB Z VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; long, limits crossover current
XMBP OUT ZB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; minimum, drives the XOR
XMBN OUT ZB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; minimum, drives the XOR
XCF OUT Z sky130_fd_pr__cap_mim_m3_1 w=1 l=1 ; minimum MIM, enough loop gain for the snap

* wire loads
CWX X VSS 2f
CWY Y VSS 1f
CWNB NB VSS 3f
CWOUT OUT VSS 3f
.ends comparator

* Triangle generator
.subckt triangle VDD VSS TRICLK RST_N IBIAS TRI TRIREF

* mirror the leg, and take MID from the same diode
* The leg's diode node is the mid-supply reference. It carries the whole leg, so the servo target and the precharge have a real current behind them, and the up source sits on average at the diode's own drain voltage.
XMB1 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; high Vt and long, puts MID near 0.9 V at tt
XMB2 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; second unit, each carries half the leg

* up current, always on
XMPU UPD IBIAS VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 80 um2 units hold the up/down imbalance to 2.3 % one sigma
XMSU UPD RST_N TRI VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; static switch, turned by RST_N only
XMSR UPD RSTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; dumps the up current in reset

* NMOS reference, cascoded like the sinks
XMPR NC IBIAS VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; same unit as the up source
XMNC NC NC NB VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; cascode diode, small so the sink's drain carries little charge
XMNR NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; same unit as the sinks

* down current, twice the up current, steered
* The cascodes keep the sinks at the reference's drain voltage wherever TRI is, so the nominal imbalance stays under 0.4 % at every corner. The idle half goes to VDD through a long follower, so DNX stays near the top of TRI.
XMND1 DM NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matched to XMNR
XMND2 DM NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matched to XMNR
XMNK1 DNX NC DM VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matched to XMNC
XMNK2 DNX NC DM VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matched to XMNC
XMSD TRI DN DNX VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; steering switch into TRI
XMSV VDD DNB DNX VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.15 as=0.15 pd=1.6 ps=1.6 ; weak dump follower, holds DNX near 1.1 V at tt

* integrating capacitor
XCT TRI VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12 ; with both comparators' gates, 190 mV peak-to-peak at tt

* mean follower, first section
* It sits inside the servo loop, so it is fast, and MEAN carries about 40 mV of ripple at tt.
XMT1 S1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.35 as=0.35 pd=2.98 ps=2.98 ; 3/20 of IBIAS, sets the loop's damping with XC1
XM1A D1 TRI S1 VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long for low offset
XM1B MEAN MEAN S1 VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matched to XM1A
XMP1A D1 D1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6 ; high Vt and long, so D1 sits near MEAN
XMP1B MEAN D1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6 ; matched to XMP1A
XC1 MEAN VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8 ; servo overshoot under 6 % at ff_hot

* mean follower, second section
* Each comparator's triangle pair couples about 25 fF from TRI into TRIREF while TRI is above TRIREF. The large capacitor keeps that bump, and so the ripple, near 1 mV.
XMT2 S2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=2.2 l=20 ad=0.64 as=0.64 pd=4.98 ps=4.98 ; about IBIAS/4, TRIREF settles in about 1 ms
XM2A D2 MEAN S2 VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long for low offset
XM2B TRIREF TRIREF S2 VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matched to XM2A
XMP2A D2 D2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6 ; high Vt and long, so D2 sits near TRIREF
XMP2B TRIREF D2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6 ; matched to XMP2A
XC2 TRIREF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3 ; 5.4 pF against the comparators' kick

* servo transconductor
* Proportional, with its output straight into TRI, because TRI already integrates the imbalance. Its tail is 12 % of the up current, against a 3-sigma imbalance of 7 %.
XMT3 S3 NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6 ; IBIAS/16, the correction range
XM3A D3 IBIAS S3 VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long for low offset
XM3B TRI MEAN S3 VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matched to XM3A
XMP3A D3 D3 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.5 l=4 ad=0.15 as=0.15 pd=1.6 ps=1.6 ; short, keeps the mirror pole out of the loop
XMP3B TRI D3 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.5 l=4 ad=0.15 as=0.15 pd=1.6 ps=1.6 ; matched to XMP3A

* precharge to MID
XMRT TRI RSTB IBIAS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; reset switch
XMRM MEAN RSTB IBIAS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; reset switch
XMRR TRIREF RSTB IBIAS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; reset switch

* phase logic
* The down current stays on VDD while RST_N is low, so the first phase after release starts from the precharged mean.
XMI1P RSTB RST_N VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; minimum, high Vt for low leakage
XMI1N RSTB RST_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; minimum
XMO1P NO TRICLK VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; minimum
XMO2P DN RSTB NO VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; minimum
XMO1N DN TRICLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; minimum
XMO2N DN RSTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; minimum
XMI2P DNB DN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; minimum
XMI2N DNB DN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; minimum

* wire loads
* DM gets the wire between the four sink devices. During the supply ramp the sinks stay off until MID has charged its load, and with only junctions on DM the solver cut its step to picoseconds there for tens of microseconds.
CWT TRI VSS 5f
CWM MEAN VSS 3f
CWR TRIREF VSS 5f
CWB IBIAS VSS 5f
CWN NB VSS 3f
CWD DM VSS 10f
CWC NC VSS 3f
.ends triangle

* Differential-difference comparator
.subckt comparator VDD VSS INP INN TRI TRIREF IBIAS TRIMP TRIMN OUT

* TRIMN is the diode side of the load and TRIMP its output side, so a trim current drawn from
* either pin acts like extra current in that side's input devices.

* bias
XMPB IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; leg diode
XMPN NB IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one leg into the NMOS diode
XMNB NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit diode, every NMOS source is a whole number of these

* signal pair tail, five units
* Unit fingers of one width, because a 4 um device carries a quarter more a micron than a 1 um one.
XMT1A T1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT1B T1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT1C T1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT1D T1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT1E T1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* triangle pair tail, five units
* Equal tails weigh the input and the triangle one to one.
XMT2A T2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT2B T2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT2C T2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT2D T2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT2E T2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* signal pair, INP on the output side
* 4 um2 lvt devices. The gate area loads TRI and TRIREF through the triangle pair, and 16 um2 pairs took
* 15 % off the triangle and put 20 mV of ripple on TRIREF. The load, not the pairs, sets the offset.
XM1P TRIMP INP T1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1N TRIMN INN T1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matched to XM1P

* triangle pair, TRIREF on the output side
* The device whose drain swings with the decision has its gate on TRIREF, the stiffer of the two.
XM2R TRIMP TRIREF T2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2T TRIMN TRI T2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matched to XM2R

* mirror load
* 16 um2 a side keeps the offset near 6 mV one sigma, and W/L of 1 keeps the load in weak inversion at
* the range B current, where a W/L of 1/8 slowed the falling edge by a third.
XMLX TRIMN TRIMN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLY TRIMP TRIMN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matched to XMLX

* gain stage, class A on eight units
* The sink only draws while Z is high, and its size sets the falling edge of Z.
XMG Z TRIMP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; small gate on the output side
XMGNA Z NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGNB Z NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGNC Z NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGND Z NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGNE Z NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGNF Z NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGNG Z NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGNH Z NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output-side clamp while Z is high
* The follower takes the pairs' excess current into TRIMP once it falls a gate drop below Z, so
* TRIMP rests at the gain stage's trip point and the next crossing starts from there.
XMFN VDD Z TRIMP VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; minimum, its gate-source capacitance is Miller capacitance on TRIMP

* output-side clamp while Z is low
* A copy of the load at a fifteenth of a unit sets XR above the diode side, and a PMOS diode below
* XR sets GP. XMCP, matched to that diode, then drains TRIMP at XR plus nkT/q per e-fold of excess
* current, about 200 mV above TRIMN at full excess. As the excess falls before a crossing, TRIMP
* slides down to the trip point along that curve, so the edge starts from the trip point. At the trip
* point XMCP passes a few pA, which is why the replica runs at such a small current.
XMLR XR XR VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; load copy
XMRP GP GP XR XR sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; replica diode in its own well
XMCP VSS GP TRIMP TRIMP sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; matched to XMRP, its own well
XMRS1 GP NB RS1 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; six in series, a fifteenth of a unit
XMRS2 RS1 NB RS2 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRS3 RS2 NB RS3 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRS4 RS3 NB RS4 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRS5 RS4 NB RS5 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRS6 RS5 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* decision inverter
* Z rests at VSS or 0.4 V below VDD, where a 0.5 um PMOS leaked 2 nA, so the PMOS is 1 um long.
XMAP ZB Z VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMAN ZB Z VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4

* output inverter
XMBP OUT ZB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; minimum, drives the XOR
XMBN OUT ZB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4

* wire loads
CWX TRIMN VSS 2f
CWY TRIMP VSS 1f
CWZ Z VSS 1f
CWNB NB VSS 3f
CWOUT OUT VSS 3f
.ends comparator

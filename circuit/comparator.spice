* Differential-difference comparator
.subckt comparator VDD VSS INP INN TRI TRIREF IBIAS TRIMP TRIMN OUT

* TRIMN is the diode side of the load and TRIMP its output side, so a trim current drawn from
* either pin acts like extra current in that side's input devices.

* bias
XMPB IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; leg diode
XMPN NB IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one leg into the NMOS diode
XMNB NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit diode, 2 um so that wider copies keep its current density

* tails, five units each
* One device a tail, because every device is paid for at every step of the whole channel's run.
* An 8 um device carries five times the 2 um diode's current, because the narrow-width effect
* gives the wider device about a quarter more current a micron.
XMT1 T1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Equal tails weigh the input and the triangle one to one.
XMT2 T2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; matched to XMT1

* signal pair, INP on the output side
* 1.4 um2 lvt devices. The triangle pair's gate area couples each decision into TRI, and the other
* comparator sees that kick: 4 um2 pairs gave 0.36 mV at tt, 8 um2 pairs twice that. 16 um2 pairs
* also took 13 % off the triangle. The load, not the pairs, sets most of the offset.
XM1P TRIMP INP T1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=2 ad=0.2 as=0.2 pd=1.98 ps=1.98
XM1N TRIMN INN T1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=2 ad=0.2 as=0.2 pd=1.98 ps=1.98 ; matched to XM1P

* triangle pair, TRIREF on the output side
* The device whose drain swings with the decision has its gate on TRIREF, the stiffer of the two.
XM2R TRIMP TRIREF T2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=2 ad=0.2 as=0.2 pd=1.98 ps=1.98
XM2T TRIMN TRI T2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=2 ad=0.2 as=0.2 pd=1.98 ps=1.98 ; matched to XM2R

* mirror load
* 16 um2 a side keeps the offset near 6 mV one sigma, and W/L of 1 keeps the load in weak inversion at
* the range B current, where a W/L of 1/8 slowed the falling edge by a third.
XMLX TRIMN TRIMN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLY TRIMP TRIMN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matched to XMLX

* gain stage, class A on eight units
* The sink only draws while Z is high, and its size sets the falling edge of Z. At 12 um and 1.2 V of
* drain voltage it carries about eight diode currents.
XMG Z TRIMP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; small gate on the output side
XMGN Z NB VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58

* output-side clamp while Z is high
* The follower takes the pairs' excess current into TRIMP once it falls a gate drop below Z, so
* TRIMP rests at the gain stage's trip point and the next crossing starts from there.
XMFN VDD Z TRIMP VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; minimum, its gate-source capacitance is Miller capacitance on TRIMP

* output-side clamp while Z is low
* A copy of the load at about a sixteenth of a unit sets XR above the diode side, and a PMOS diode below
* XR sets GP. XMCP, matched to that diode, then drains TRIMP at XR plus nkT/q per e-fold of excess
* current, about 200 mV above TRIMN at full excess. As the excess falls before a crossing, TRIMP
* slides down to the trip point along that curve, so the edge starts from the trip point. At the trip
* point XMCP passes a few pA, which is why the replica runs at such a small current.
XMLR XR XR VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; load copy
XMRP GP GP XR XR sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; replica diode in its own well
XMCP VSS GP TRIMP TRIMP sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; matched to XMRP, its own well
XMRS1 GP NB RS1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; two in series, near a sixteenth of a unit
XMRS2 RS1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58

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

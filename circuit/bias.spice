* Bias mirror
.subckt bias VDD VSS IREF RANGE I_FILT I_TRI I_CMP I_SQ I_DUTY I_DELAY I_IAF

* decode the range
XMRP RANGE_B RANGE VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; static, long for low leakage, 1 um for the ss models
XMRN RANGE_B RANGE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; static, long for low leakage

* input stack, four units in range A and one in range B
* Each unit is a mirror device with a cascode diode stacked on it. The legs carry the same stack, so their mirror devices sit at the input's drain voltage whatever the consumer does to the leg's drain. Without the cascode the legs ran 9 to 13 % high, because they sat about 1 V above the diode.
XMD0 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 40 um2 keeps the leg mismatch near 2 % one sigma
XMD1 NB GB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; switched unit, same as XMD0
XMD2 NB GB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; switched unit, same as XMD0
XMD3 NB GB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; switched unit, same as XMD0
XMC0 IREF IREF NB VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; cascode, small so IREF charges its gate line quickly
XMC1 IREF GC NB VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switched cascode, same as XMC0
XMC2 IREF GC NB VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switched cascode, same as XMC0
XMC3 IREF GC NB VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switched cascode, same as XMC0

* range switches
* The switched units share drain and source with the fixed unit, so in range B they are off with every terminal driven. Both rows are switched, so the cascodes also run at the legs' current density in both ranges.
XMSBN NB RANGE_B GB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; gate switch, carries no DC
XMSBP NB RANGE GB VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um for the ss models
XMSBG GB RANGE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds the switched gates off in range B
XMSCN IREF RANGE_B GC VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; gate switch, carries no DC
XMSCP IREF RANGE GC VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um for the ss models
XMSCG GC RANGE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds the switched cascodes off in range B

* one leg a pin, IREF/4 in range A and IREF in range B, or a fraction of it where noted
* Stacks of unit devices carry about 15 % more than their fraction, because the lower devices run
* in triode, so the stacked devices are narrowed to 3.6 um and 3.5 um.
XML1 M1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matched to the input units
XML2 M2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matched to the input units
XML3 M3 NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matched to the input units
XML4A M4 NB M4A VSS sky130_fd_pr__nfet_01v8 w=3.6 l=10 ad=1.04 as=1.04 pd=7.78 ps=7.78 ; three in series, a third of a leg for the square comparator
XML4B M4A NB M4B VSS sky130_fd_pr__nfet_01v8 w=3.6 l=10 ad=1.04 as=1.04 pd=7.78 ps=7.78
XML4C M4B NB VSS VSS sky130_fd_pr__nfet_01v8 w=3.6 l=10 ad=1.04 as=1.04 pd=7.78 ps=7.78
XML5A M5 NB M5A VSS sky130_fd_pr__nfet_01v8 w=3.5 l=10 ad=1.02 as=1.02 pd=7.58 ps=7.58 ; four in series, a quarter of a leg for each trim DAC
XML5B M5A NB M5B VSS sky130_fd_pr__nfet_01v8 w=3.5 l=10 ad=1.02 as=1.02 pd=7.58 ps=7.58
XML5C M5B NB M5C VSS sky130_fd_pr__nfet_01v8 w=3.5 l=10 ad=1.02 as=1.02 pd=7.58 ps=7.58
XML5D M5C NB VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=10 ad=1.02 as=1.02 pd=7.58 ps=7.58
XML6A M6 NB M6A VSS sky130_fd_pr__nfet_01v8 w=3.5 l=10 ad=1.02 as=1.02 pd=7.58 ps=7.58 ; four in series
XML6B M6A NB M6B VSS sky130_fd_pr__nfet_01v8 w=3.5 l=10 ad=1.02 as=1.02 pd=7.58 ps=7.58
XML6C M6B NB M6C VSS sky130_fd_pr__nfet_01v8 w=3.5 l=10 ad=1.02 as=1.02 pd=7.58 ps=7.58
XML6D M6C NB VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=10 ad=1.02 as=1.02 pd=7.58 ps=7.58
XML7 M7 NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matched to the input units
XMK1 I_FILT IREF M1 VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; leg cascode, same as XMC0
XMK2 I_TRI IREF M2 VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; leg cascode, same as XMC0
XMK3 I_CMP IREF M3 VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; leg cascode, same as XMC0
XMK4 I_SQ IREF M4 VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; leg cascode, same as XMC0
XMK5 I_DUTY IREF M5 VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; leg cascode, same as XMC0
XMK6 I_DELAY IREF M6 VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; leg cascode, same as XMC0
XMK7 I_IAF IREF M7 VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; leg cascode, same as XMC0

* wire loads
* Both gate lines run past eleven devices.
CWG IREF VSS 20f
CWB NB VSS 20f
.ends bias

* Bias mirror
.subckt bias VDD VSS IREF RANGE I_FILT I_TRI I_CMP I_SQ I_DUTY I_DELAY I_IAF

* range decode
* Long-channel inverter, because RANGE is static and only leakage matters.
* Widths of 1 um, because the kit's models reject narrower high-Vt PMOS at ss and 0 C.
XMRP RANGE_B RANGE VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRN RANGE_B RANGE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference diode, one unit always on
XMD0 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58

* three switchable units, on in range A
* Their gates follow the diode through a transmission gate, or are held at VSS, so the input side is four units in range A and one in range B.
XMD1 IREF GSW VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD2 IREF GSW VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD3 IREF GSW VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSN IREF RANGE_B GSW VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSP IREF RANGE GSW VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSG GSW RANGE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* one unit leg a pin, IREF/4 in range A and IREF in range B
* 40 um2 a device keeps the leg-to-leg mismatch near 2 % one sigma in weak inversion.
XML1 I_FILT IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XML2 I_TRI IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XML3 I_CMP IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The square comparator runs on a third of a unit, three unit devices in series.
XML4 I_SQ IREF SQ1 VSS sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XML4B SQ1 IREF SQ2 VSS sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XML4C SQ2 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The trim DACs run on an eighth of a unit each.
XML5 I_DUTY IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML6 I_DELAY IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML7 I_IAF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire load
* The gate line runs past eleven devices.
CWG IREF VSS 20f
.ends bias

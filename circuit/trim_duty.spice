* Duty trim current DAC
.subckt trim_duty VDD VSS IBIAS D0 D1 D2 D3 D4 D5 TRIMP TRIMN

* leg into an NMOS reference
XMPB IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; leg diode
XMPN NB IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one leg into the unit diode
XMPC VCAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one leg into the cascode bias
XMD NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=28 l=16 ad=8.12 as=8.12 pd=56.58 ps=56.58 ; fourteen units

* cascode bias
* VCAS is a cascode gate drop above a unit gate drop, so the units keep about 0.5 V of drain voltage.
XMCA VCAS VCAS VC1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; cascode replica
XMCB VC1 VC1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit replica

* output cascodes
* The bit devices' drains add up to about 40 fF. Without the cascodes that capacitance hung on the
* comparator's load nodes and tripled the slew time of its output side.
XMKP TRIMP VCAS KP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKN TRIMN VCAS KN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matched to XMKP

* half-step offset
* Bit 5 alone against bits 0 to 4 leaves one unit on TRIMP at code 32, so one unit always draws from TRIMN.
XMUH KN NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

* The units sink current, so the comparator's load diode carries more and its mirror pole gets faster.
* With the leg at a quarter of a bias unit, a unit is a 56th of a bias unit, near 22 pA in range A at tt.

* code inverters
* Static inputs, so only leakage matters.
XMI0P DB0 D0 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMI0N DB0 D0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMI1P DB1 D1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMI1N DB1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMI2P DB2 D2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMI2N DB2 D2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMI3P DB3 D3 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMI3N DB3 D3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMI4P DB4 D4 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMI4N DB4 D4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMI5P DB5 D5 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMI5N DB5 D5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bits
* Each bit is one device whose width is its weight in 2 um units, so it draws one mismatch for its
* whole area, as its fingers would. Unit-per-instance bits doubled the channel's simulation time.
XMU0 B0 NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1 unit
XMSP0 KP D0 B0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSN0 KN DB0 B0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMU1 B1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2 units
XMSP1 KP D1 B1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSN1 KN DB1 B1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMU2 B2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 4 units
XMSP2 KP D2 B2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSN2 KN DB2 B2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMU3 B3 NB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 8 units
XMSP3 KP D3 B3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSN3 KN DB3 B3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMU4 B4 NB VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=16 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; 16 units
XMSP4 KP D4 B4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSN4 KN DB4 B4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMU5 B5 NB VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=16 ad=18.56 as=18.56 pd=128.58 ps=128.58 ; 32 units
XMSP5 KP D5 B5 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSN5 KN DB5 B5 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* wire loads
CWB IBIAS VSS 3f
CWNB NB VSS 5f
CWKP KP VSS 2f
CWKN KN VSS 2f
.ends trim_duty

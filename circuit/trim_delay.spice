* Delay trim current DAC
.subckt trim_delay VDD VSS IBIAS TRICLK D0 D1 D2 D3 D4 TRIMP TRIMN

* leg into an NMOS reference
XMPB IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; leg diode
XMPN NB IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one leg into the unit diode
XMPC VCAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one leg into the cascode bias

* unit diode, seven fingers
* Every unit below is a copy of one finger, so a step is a fixed share of the leg at every corner.
* The units are the duty DAC's, so both DACs share one step size at every corner.
XMD0 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD1 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD2 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD3 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD4 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD5 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD6 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output cascodes
* The units' drains add up to about 40 fF. Without the cascodes that capacitance hung on the
* comparator's load nodes and tripled the slew time of its output side. VCAS is a unit gate drop
* above a cascode gate drop, so the units keep a few hundred mV of drain voltage.
XMCA VCAS VCAS VC1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; cascode replica
XMCB VC1 VC1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit replica
XMKP TRIMP VCAS KP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKN TRIMN VCAS KN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matched to XMKP

* half-step offset
* Bit 4 alone against bits 0 to 3 leaves one unit on OP at mid code, so one unit always draws from ON.
XMUH ON NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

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

* The units sink current, so the comparator's load diode carries more, and its mirror pole gets
* faster rather than slower.

* bit 0, 1 unit
XMU00 B0 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSP0 OP D0 B0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; to OP while the bit is set
XMSN0 ON DB0 B0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; to ON while it is clear

* bit 1, 2 units
XMU10 B1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU11 B1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSP1 OP D1 B1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; to OP while the bit is set
XMSN1 ON DB1 B1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; to ON while it is clear

* bit 2, 4 units
XMU20 B2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU21 B2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU22 B2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU23 B2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSP2 OP D2 B2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; to OP while the bit is set
XMSN2 ON DB2 B2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; to ON while it is clear

* bit 3, 8 units
XMU30 B3 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU31 B3 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU32 B3 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU33 B3 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU34 B3 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU35 B3 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU36 B3 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU37 B3 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSP3 OP D3 B3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; to OP while the bit is set
XMSN3 ON DB3 B3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; to ON while it is clear

* bit 4, 16 units
XMU400 B4 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU401 B4 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU402 B4 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU403 B4 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU404 B4 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU405 B4 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU406 B4 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU407 B4 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU408 B4 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU409 B4 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU410 B4 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU411 B4 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU412 B4 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU413 B4 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU414 B4 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU415 B4 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSP4 OP D4 B4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; to OP while the bit is set
XMSN4 ON DB4 B4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; to ON while it is clear

* polarity swap on TRICLK
* OP draws from TRIMP while the triangle rises and from TRIMN while it falls, so the offset changes
* sign at each turning point and both SQT edges move the same way. The swap happens a quarter
* period from any crossing, behind the cascodes.
XMITP TRICLKN TRICLK VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMITN TRICLKN TRICLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMXPP KP TRICLK OP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMXPN KN TRICLKN OP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMXNN KN TRICLK ON VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMXNP KP TRICLKN ON VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* wire loads
CWB IBIAS VSS 3f
CWNB NB VSS 5f
CWOP OP VSS 2f
CWON ON VSS 2f
CWKP KP VSS 2f
CWKN KN VSS 2f
.ends trim_delay

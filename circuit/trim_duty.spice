* Duty trim
.subckt trim_duty VDD VSS IN IBIAS D0 D1 D2 D3 D4 D5 OUT

* input phases
XMIP INB IN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6 ; minimum, IN has a sharp edge
XMIN INB IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6 ; minimum

* leg steered to the ramp of the coming edge
* The leg itself discharges the ramps, so a step is a fixed share of the triangle's own slope.
* Apart from the leg, the cell draws only its switching charge.
XMSR RR INB IBIAS VDD sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.6 ps=1.6 ; on while IN is high, high-Vt to keep its leakage off the ramp
XMSF RF IN IBIAS VDD sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.6 ps=1.6 ; on while IN is low

* leg dump
* Once OUT has followed IN, the leg's node is held at VDD through one of these series pairs, and
* the active ramp recharges through its steering switch. The next ramp then meets a node already
* at VDD, so no charge is shared and no kick can trip the detector early.
XMDA1 DA INB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.6 ps=1.6 ; on while IN is high
XMDA2 IBIAS QB DA VDD sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.6 ps=1.6 ; and OUT has risen
XMDB1 DB IN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.6 ps=1.6 ; on while IN is low
XMDB2 IBIAS Q DB VDD sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.6 ps=1.6 ; and OUT has fallen

* ramp precharge
* Long high-Vt devices, because their off-state leakage adds to the leg at ff_hot.
XMPR RR IN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.5 l=1 ad=0.15 as=0.15 pd=1.6 ps=1.6 ; charges the rising ramp while IN is low
XMPF RF INB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.5 l=1 ad=0.15 as=0.15 pd=1.6 ps=1.6 ; charges the falling ramp while IN is high

* code inverters
XMCP0 DB0 D0 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.6 ps=1.6 ; static
XMCN0 DB0 D0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.6 ps=1.6 ; static
XMCP1 DB1 D1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.6 ps=1.6 ; static
XMCN1 DB1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.6 ps=1.6 ; static
XMCP2 DB2 D2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.6 ps=1.6 ; static
XMCN2 DB2 D2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.6 ps=1.6 ; static
XMCP3 DB3 D3 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.6 ps=1.6 ; static
XMCN3 DB3 D3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.6 ps=1.6 ; static
XMCP4 DB4 D4 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.6 ps=1.6 ; static
XMCN4 DB4 D4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.6 ps=1.6 ; static
XMCP5 DB5 D5 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.6 ps=1.6 ; static
XMCN5 DB5 D5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.6 ps=1.6 ; static

* code capacitors, one 1 um unit times 2^k a bit
* Units rather than scaled plates, because the kit's MIM edge term would break binary ratios by up
* to 15 % over the corners.
* A set bit joins the rising ramp and a clear bit the falling ramp, so each code step moves the two edges in opposite directions.
XMRS0 RR DB0 CR0 VDD sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6 ; PMOS passes the ramp's high range, shortest so its channel adds little to the ramp
XCR0 CR0 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=1
XMFS0 RF D0 CF0 VDD sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6 ; PMOS passes the ramp's high range, shortest so its channel adds little to the ramp
XCF0 CF0 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=1
XMRS1 RR DB1 CR1 VDD sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6 ; PMOS passes the ramp's high range, shortest so its channel adds little to the ramp
XCR1 CR1 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=2
XMFS1 RF D1 CF1 VDD sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6 ; PMOS passes the ramp's high range, shortest so its channel adds little to the ramp
XCF1 CF1 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=2
XMRS2 RR DB2 CR2 VDD sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6 ; PMOS passes the ramp's high range, shortest so its channel adds little to the ramp
XCR2 CR2 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4
XMFS2 RF D2 CF2 VDD sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6 ; PMOS passes the ramp's high range, shortest so its channel adds little to the ramp
XCF2 CF2 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4
XMRS3 RR DB3 CR3 VDD sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6 ; PMOS passes the ramp's high range, shortest so its channel adds little to the ramp
XCR3 CR3 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=8
XMFS3 RF D3 CF3 VDD sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6 ; PMOS passes the ramp's high range, shortest so its channel adds little to the ramp
XCF3 CF3 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=8
XMRS4 RR DB4 CR4 VDD sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6 ; PMOS passes the ramp's high range, shortest so its channel adds little to the ramp
XCR4 CR4 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16
XMFS4 RF D4 CF4 VDD sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6 ; PMOS passes the ramp's high range, shortest so its channel adds little to the ramp
XCF4 CF4 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16
XMRS5 RR DB5 CR5 VDD sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6 ; PMOS passes the ramp's high range, shortest so its channel adds little to the ramp
XCR5 CR5 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=32
XMFS5 RF D5 CF5 VDD sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6 ; PMOS passes the ramp's high range, shortest so its channel adds little to the ramp
XCF5 CF5 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=32
* one more unit on the falling ramp centres the width at code 32
XCFC RF VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* rising-edge detector
* DETR floats after reset, so it moves once the PMOS on the ramp carries about 1 nA. A low-threshold inverter
* turns the feedback device on while DETR is still near 0.3 V, so DETR snaps and no gate sits at mid-supply.
XMER ENR VSS VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.5 l=10 ad=0.15 as=0.15 pd=1.6 ps=1.6 ; always on, caps the detector near 1 uA, so the reset's fight at each edge stays small
XMDR DETR RR ENR VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; standard Vt puts the trip level about 0.6 V below VDD. Short, wide or low-Vt devices trip on the steering kick
XMXR DETR INB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; reset
XMKR DETR DETBR ENR VDD sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6 ; feedback, behind the current cap
XMIPR DETBR DETR VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.5 l=4 ad=0.15 as=0.15 pd=1.6 ps=1.6 ; weak, so the inverter trips near 0.3 V
XMINR DETBR DETR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; strong, low trip point

* falling-edge detector
* DETF floats after reset, so it moves once the PMOS on the ramp carries about 1 nA. A low-threshold inverter
* turns the feedback device on while DETF is still near 0.3 V, so DETF snaps and no gate sits at mid-supply.
XMEF ENF VSS VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.5 l=10 ad=0.15 as=0.15 pd=1.6 ps=1.6 ; always on, caps the detector near 1 uA, so the reset's fight at each edge stays small
XMDF DETF RF ENF VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; standard Vt puts the trip level about 0.6 V below VDD. Short, wide or low-Vt devices trip on the steering kick
XMXF DETF IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; reset
XMKF DETF DETBF ENF VDD sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6 ; feedback, behind the current cap
XMIPF DETBF DETF VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.5 l=4 ad=0.15 as=0.15 pd=1.6 ps=1.6 ; weak, so the inverter trips near 0.3 V
XMINF DETBF DETF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; strong, low trip point

* set-reset latch
* Ratioed: the detectors' pull-ups overpower the weak cross-coupled pair, and only one detector is
* ever active. The latch follows DETB, not DET, so it moves only once the detector's feedback has
* taken over. Driven from DET, it could start the leg dump first and leave both halves at mid-level.
XMLS Q DETBR VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; set
XMLR QB DETBF VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; reset
XMQP Q QB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.5 l=1 ad=0.15 as=0.15 pd=1.6 ps=1.6 ; weak
XMQN Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.6 ps=1.6 ; weak
XMBP QB Q VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.5 l=1 ad=0.15 as=0.15 pd=1.6 ps=1.6 ; weak
XMBN QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.6 ps=1.6 ; weak

* output
XMOP OUT QB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6 ; minimum, drives one gate
XMON OUT QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6 ; minimum

* wire loads
CWRR RR VSS 2f
CWRF RF VSS 2f
CWIB IBIAS VSS 2f
CWOUT OUT VSS 1f
.ends trim_duty

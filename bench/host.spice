* Host fixtures

* host reference current
* The host's PTAT current comes out of a PMOS mirror on the same supply, so its current is counted in the supply.
.subckt host_iref VDD OUT
IREF0 HD 0 {iref}
XMHD HD HD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMHO OUT HD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends host_iref

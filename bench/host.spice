* Host fixtures

* host reference current
* The host's PTAT current comes out of a PMOS mirror whose output device is on the channel's
* supply, so the reference current is counted in the channel's power. The mirror's own diode
* branch belongs to the host and sits on a supply of its own.
.subckt host_iref VDD OUT
VHOST VHOST 0 {vdd}
IREF0 HD 0 {iref}
XMHD HD HD VHOST VHOST sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMHO OUT HD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends host_iref

* host reference current at power-up
* The same mirror, with the host's supply and current ramping from zero over tramp, the
* parameter the deck sets for its own supply ramp.
.subckt host_iref_ramp VDD OUT
VHOST VHOST 0 pwl(0 0 {tramp} {vdd})
IREF0 HD 0 pwl(0 0 {tramp} {iref})
XMHD HD HD VHOST VHOST sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMHO OUT HD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends host_iref_ramp

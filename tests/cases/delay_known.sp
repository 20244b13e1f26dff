Ideal stand-ins for the delay bench: a linear triangle, two comparators with set delays, set kicks
* The bench's control section is appended by tests/test_bench_figures.py. The parameters dr, df
* (signal comparator) and sr, sf (square comparator) are each output's delay after its crossing,
* in periods; ks and kc are the steps, in volts, that each square and each signal edge puts on
* TRI. The supplies carry 1.8 uA and 0.9 uA.
.param period=250u release=250u stop=1m rangev=0 vdd=1.8
.param dr=0.012 df=0.018 sr=0.052 sf=0.060 ks=0.5m kc=0.2m

VHALF half 0 {vdd/2}
VDD vdd 0 {vdd}
VDDC vddc 0 {vdd}
RDDC vddc 0 1meg
VDDS vdds 0 {vdd}
RDDS vdds 0 2meg

* triangle from 0.8 V to 1.0 V, rising through 0.9 V at a quarter period and falling at three quarters
VTI ti 0 pulse(0.8 1.0 0 {period/2-1n} {period/2-1n} 2n {period})
VREF triref 0 0.9

* outputs: each falls after the rising crossing and rises after the falling one
VCMP cmp 0 pulse({vdd} 0 {(0.25+dr)*period} 2n 2n {(0.5+df-dr)*period} {period})
VSQT sqtin 0 pulse({vdd} 0 {(0.25+sr)*period} 2n 2n {(0.5+sf-sr)*period} {period})
RSQT sqtin sqt 1
CSQT sqt 0 1p

* each edge steps TRI by its kick; both steps are zero at the rising crossing
BTRI tri 0 V = v(ti) + {ks}*(v(sqt)/{vdd} - 1) + {kc}*(v(cmp)/{vdd} - 1)

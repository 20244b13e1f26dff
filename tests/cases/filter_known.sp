Ideal stand-ins for a filter bench: a linear band-pass and a linear common-mode return
* The bench's control section is appended by tests/test_bench_figures.py. The differential path is
* a series RLC band-pass of 500 Hz, Q 3 and gain 20. An input common-mode step returns through a
* band-pass of 150 Hz and Q 1 (damping 0.5) with gain gcm, so the output common mode leaves its
* rest value of 0.905 V and comes back. OUTCM is 0.9 V with 0.5 mV of 3 kHz on it, and the biquad's
* supply carries 100 nA.
.param period=250u release=250u thold=1 vdd=1.8
.param gcm=1

VDD vdd 0 {vdd}
VDDF vddf 0 {vdd}
RDDF vddf 0 18meg

* a 200 mV triangle
VTRI tri 0 pulse(0.8 1.0 0 {period/2-1n} {period/2-1n} 2n {period})

* host input, as in the filter benches
VCM cm0 0 0.9
VSTEP cm cm0 pulse(0 0.1 1 1u 1u 1 2)
VIP sip sip1 dc 0 ac 0.5 sin(0 0 500 10m 0)
VIP1 sip1 sip2 dc 0 sin(0 0 500 10m 0)
VIP2 sip2 sip3 dc 0 sin(0 0 500 10m 0)
VIP3 sip3 sip4 dc 0 sin(0 0 500 10m 0)
VIP4 sip4 sip5 dc 0 sin(0 0 500 10m 0)
VIP5 sip5 cm dc 0 sin(0 0 500 10m 0)
VIN sin sin1 dc 0 ac 0.5 180 sin(0 0 500 10m 0)
VIN1 sin1 sin2 dc 0 sin(0 0 500 10m 0)
VIN2 sin2 sin3 dc 0 sin(0 0 500 10m 0)
VIN3 sin3 sin4 dc 0 sin(0 0 500 10m 0)
VIN4 sin4 sin5 dc 0 sin(0 0 500 10m 0)
VIN5 sin5 cm dc 0 sin(0 0 500 10m 0)
RIP sip inp 10k
RIN sin inn 10k

* differential band-pass: the voltage across R of a series RLC
EDM dmin 0 inp inn 20
LDM dmin dm1 0.101321
CDM dm1 dm2 1u
RDM dm2 0 106.1033

* common-mode band-pass from the input common-mode step
ECM cmin 0 cm cm0 {gcm}
LCM cmin cm1 1.125794
CCM cm1 cm2 1u
RCM cm2 0 1061.033

BOP outp 0 V = 0.905 + v(dm2)/2 + v(cm2)
BON outn 0 V = 0.905 - v(dm2)/2 + v(cm2)
VOCM outcm 0 sin(0.9 0.5m 3k 0 0)

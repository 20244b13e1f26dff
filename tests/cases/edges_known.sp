Ideal stand-in for the edges bench: SPIKE as a pulse train with a known count and optional glitches
* The bench's control section is appended by tests/test_bench_figures.py. SPIKE pulses every
* 100 us from 150 us, each wmain wide, until tend, so runs 1 and 4 (tend 3.1 ms) hold 30 pulses,
* run 2 (10.1 ms) 100 and runs 3 and 5 (1.1 ms) 10. With glitch=1, each pulse of run 2 (the run at
* amp 0.1) comes after a 2 ns pulse that ends 1.8 ns before it. With stuck=1 SPIKE is held high
* from 5 us before the end of each run.
.param period=250u freq=477 amp=1 start=100u tend=3.1m rangev=0 vdd=1.8
.param wmain=150n glitch=0 stuck=0

VHALF half 0 {vdd/2}
VMAIN main 0 pulse(0 1 150u 0.1n 0.1n {wmain} 100u)
VGL gl 0 pulse(0 1 {150u-4n} 0.1n 0.1n 2n 100u)
VEND late 0 pulse(0 1 {tend+15u} 0.1n 0.1n 1 2)
BSPIKE spike 0 V = {vdd}*max(max(v(main), {glitch}*(1 - abs(sgn({amp} - 0.1)))*v(gl))*u({tend}-time), {stuck}*v(late))
RSPIKE spike 0 1meg

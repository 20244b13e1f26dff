Trim cells, code steps and base delay
.include $ROOT/bench/host.spice

* supply, reference and bias
VDD vdd 0 {vdd}
VHALF half 0 {vdd/2}
XREF vdd iref host_iref
VRANGE range 0 0
XBIAS vdd 0 iref range i_filt i_tri i_cmp i_duty i_delay i_dutyr i_delayr i_iaf bias

* hold the unused legs at a PMOS diode level
VLF vdd i_filt 0.5
VLT vdd i_tri 0.5
VLC vdd i_cmp 0.5
VLDR vdd i_dutyr 0.5
VLER vdd i_delayr 0.5
VLI vdd i_iaf 0.5

* square wave at the triangle frequency through a kit buffer
VCLK clk 0 pulse(0 {vdd} 62.5u 2n 2n 124.998u 250u)
XBCLK clk 0 0 vdd vdd in sky130_fd_sc_hd__buf_1

* static code pins through kit buffers
VD0 dh0 0 0
VD1 dh1 0 0
VD2 dh2 0 0
VD3 dh3 0 0
VD4 dh4 0 0
VD5 dh5 0 {vdd}
VE0 eh0 0 0
VE1 eh1 0 0
VE2 eh2 0 0
VE3 eh3 0 0
VE4 eh4 0 {vdd}
XBD0 dh0 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_1
XBD1 dh1 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_1
XBD2 dh2 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_1
XBD3 dh3 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_1
XBD4 dh4 0 0 vdd vdd d4 sky130_fd_sc_hd__buf_1
XBD5 dh5 0 0 vdd vdd d5 sky130_fd_sc_hd__buf_1
XBE0 eh0 0 0 vdd vdd e0 sky130_fd_sc_hd__buf_1
XBE1 eh1 0 0 vdd vdd e1 sky130_fd_sc_hd__buf_1
XBE2 eh2 0 0 vdd vdd e2 sky130_fd_sc_hd__buf_1
XBE3 eh3 0 0 vdd vdd e3 sky130_fd_sc_hd__buf_1
XBE4 eh4 0 0 vdd vdd e4 sky130_fd_sc_hd__buf_1

* chain under test, each cell on its own supply
VSDU vdd vdu 0
XDUTY vdu 0 in i_duty d0 d1 d2 d3 d4 d5 mid trim_duty
VSDE vdd vde 0
XDELAY vde 0 mid i_delay e0 e1 e2 e3 e4 sqt trim_delay

* XOR as the next stage, CMP input held low
VSXO vdd vxo 0
XLOAD vxo 0 0 sqt rect xor2

* Tighten reltol because a coarse step across a fast edge can flip the output latches numerically.
.option method=gear reltol=1e-4

.control
save in mid sqt half vsdu#branch vsde#branch vsxo#branch
op
let halfop = v(half)
setplot const
let vh = op1.halfop
let vsup = 2*vh

* code cases: duty codes, delay codes, range (0 = A, 1 = B)
let dcode = vector(12)
let ecode = vector(12)
let rng = vector(12)
compose dcode values 32 33 31  0 63 32 32 32 32 32 33 32
compose ecode values 16 16 16 16 16 17 15  0 31 16 16 17
compose rng   values  0  0  0  0  0  0  0  0  0  1  1  1
let ncase = length(dcode)
let width = vector(ncase)
let dly = vector(ncase)
let skew = vector(ncase)
let iduty = vector(ncase)
let idelay = vector(ncase)
let ixor = vector(ncase)
let ok = vector(ncase)*0

let k = 0
while k < ncase
  let code = dcode[k]
  foreach i 0 1 2 3 4 5
    let bit = floor(code/2^$i) - 2*floor(code/2^($i+1))
    let level = bit*vsup
    alter vd$i dc = $&level
  end
  let code = ecode[k]
  foreach i 0 1 2 3 4
    let bit = floor(code/2^$i) - 2*floor(code/2^($i+1))
    let level = bit*vsup
    alter ve$i dc = $&level
  end
  if rng[k] = 0
    let period = 250e-6
    alter vrange dc = 0
  else
    let period = 62.5e-6
    alter vrange dc = $&vsup
  end
  let tdel = period/4
  let thigh = period/2 - 4e-9
  alter @vclk[pulse] = [ 0 $&vsup $&tdel 2e-9 2e-9 $&thigh $&period ]
  let tstop = 4.75*period
  let tstep = period/1000
  let dnow = dcode[k]
  let enow = ecode[k]
  let rnow = rng[k]
  echo "case $&k: duty code $&dnow, delay code $&enow, range $&rnow"
  let tmax = period/500
  tran $&tstep $&tstop 0 $&tmax
  set run = $curplot

* measure the edges of the fourth period, once the code capacitors have settled
  meas tran tir when v(in)=$&vh rise=4
  meas tran tif when v(in)=$&vh fall=4
  meas tran tmr when v(mid)=$&vh rise=1 td=$&tir
  meas tran tmf when v(mid)=$&vh fall=1 td=$&tif
  meas tran tor when v(sqt)=$&vh rise=1 td=$&tir
  meas tran tof when v(sqt)=$&vh fall=1 td=$&tif
  setplot const
  let tir = {$run}.tir
  let tif = {$run}.tif
  let tor = {$run}.tor
  let tof = {$run}.tof
  let tmr = {$run}.tmr
  let tmf = {$run}.tmf

* check that each cell delayed each edge, so a latch that passes an edge straight through fails the case. Code 0 leaves under 1 % of T, so the test asks for a thousandth.
  let tmin = period/1000
  if tir < 0 or tif < 0 or tmr < tir + tmin or tmf < tif + tmin or tor < tmr + tmin or tof < tmf + tmin
    echo "error: edge missing or passed straight through in case $&k"
  else
    let ok[k] = 1
  end
  let t0 = 3*period
  let t1 = 4*period
  setplot $run
  meas tran iduty_run avg vsdu#branch from=$&t0 to=$&t1
  meas tran idelay_run avg vsde#branch from=$&t0 to=$&t1
  meas tran ixor_run avg vsxo#branch from=$&t0 to=$&t1
  setplot const
  let iduty[k] = {$run}.iduty_run
  let idelay[k] = {$run}.idelay_run
  let ixor[k] = {$run}.ixor_run
  let width[k] = (tof - tor)/period*100
  let dly[k] = ((tor - tir) + (tof - tif))/2/period*100
  let skew[k] = ((tor - tir) - (tof - tif))/period*100
  let k = k + 1
end

* figures, as share of T about the mid codes, each only from cases that passed
if ok[0] = 1 and ok[1] = 1 and ok[2] = 1
  let duty_step = max(abs(width[1] - width[0]), abs(width[0] - width[2]))
  echo "duty_step_pct = $&duty_step"
end
if ok[0] = 1 and ok[4] = 1
  let duty_lo = width[4] - width[0]
  echo "duty_range_lo_pct = $&duty_lo"
end
if ok[0] = 1 and ok[3] = 1
  let duty_hi = width[3] - width[0]
  echo "duty_range_hi_pct = $&duty_hi"
end
if ok[0] = 1 and ok[5] = 1 and ok[6] = 1
  let delay_step = max(abs(dly[5] - dly[0]), abs(dly[0] - dly[6]))
  echo "delay_step_pct = $&delay_step"
end
if ok[0] = 1 and ok[7] = 1
  let delay_lo = dly[7] - dly[0]
  echo "delay_range_lo_pct = $&delay_lo"
end
if ok[0] = 1 and ok[8] = 1
  let delay_hi = dly[8] - dly[0]
  echo "delay_range_hi_pct = $&delay_hi"
end
if ok[0] = 1
  let base = dly[0]
  let base_skew = skew[0]
  let i_duty = iduty[0]*1e9
  let i_delay = idelay[0]*1e9
  let i_xor = ixor[0]*1e9
  echo "base_delay_pct = $&base"
  echo "base_skew_pct = $&base_skew"
  echo "i_duty_na = $&i_duty"
  echo "i_delay_na = $&i_delay"
  echo "i_xor_na = $&i_xor"
end
if ok[9] = 1 and ok[10] = 1
  let duty_step_b = abs(width[10] - width[9])
  echo "duty_step_b_pct = $&duty_step_b"
end
if ok[9] = 1 and ok[11] = 1
  let delay_step_b = abs(dly[11] - dly[9])
  echo "delay_step_b_pct = $&delay_step_b"
end
if ok[9] = 1
  let base_b = dly[9]
  let i_duty_b = iduty[9]*1e9
  let i_delay_b = idelay[9]*1e9
  let i_xor_b = ixor[9]*1e9
  echo "base_delay_b_pct = $&base_b"
  echo "i_duty_b_na = $&i_duty_b"
  echo "i_delay_b_na = $&i_delay_b"
  echo "i_xor_b_na = $&i_xor_b"
end
.endc
.end

Comparator delay and cross-kick, both instances, both ranges
.include $ROOT/bench/host.spice

* range A timing, range B set in the control section
.param period=250u release=250u stop=1m rangev=0

* supplies, reference and bias
* Each comparator has its own supply source, so its current can be read alone.
VDD vdd 0 {vdd}
VDDC vddc 0 {vdd}
VDDS vdds 0 {vdd}
XREF vdd iref host_iref
VRANGE range 0 {rangev}
VHALF half 0 {vdd/2}
XBIAS vdd 0 iref range ifilt itri icmp isq iduty idelay vdd bias

* triangle clock and reset through kit buffers
* The clock runs from a quarter period before release, so the first phase after release is a quarter period high.
VCLK clkin 0 pulse(0 {vdd} {release-period/4} 2n 2n {period/2-2n} {period})
XBC clkin 0 0 vdd vdd triclk sky130_fd_sc_hd__buf_1
VRST rstin 0 pwl(0 0 {release} 0 {release+2n} {vdd})
XBR rstin 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_1
XTRI vdd 0 triclk rst_n itri tri triref triangle

* biquad at rest, input through 10 kOhm a side at mid common mode
VCM cm 0 0.9
RIP cm inp 10k
RIN cm inn 10k
XFILT vdd 0 inp inn outp outn ifilt outcm vdd biquad

* signal comparator, trim inputs open, XOR as its load
XCMP vddc 0 outp outn tri triref icmp cmptp cmptn cmp comparator

* square comparator with both trim DACs, as the rectifier wires it
* DUTY sits twelve codes above mid, so the square's edges fall clear of the signal comparator's and
* the kick of each decision can be read on the other's input.
VD0 d0 0 0
VD1 d1 0 0
VD2 d2 0 {vdd}
VD3 d3 0 {vdd}
VD4 d4 0 0
VD5 d5 0 {vdd}
VL0 l0 0 0
VL1 l1 0 0
VL2 l2 0 0
VL3 l3 0 0
VL4 l4 0 {vdd}
XSQ vdds 0 outcm outcm tri triref isq sqp sqn sqt comparator
XTD vdd 0 iduty d0 d1 d2 d3 d4 d5 sqp sqn trim_duty
XTL vdd 0 idelay triclk l0 l1 l2 l3 l4 sqp sqn trim_delay
XX vdd 0 cmp sqt rect xor2


* integrate with gear
* The trapezoidal rule rings on the comparator outputs by a few mV each step.
.option method=gear

.control
save v(tri) v(triref) v(cmp) v(sqt) v(half) i(vddc) i(vdds)
let vmid = 0

* run range A, then range B with RANGE high and the clock four times faster
foreach rng 1 2
  if $rng = 2
    let vsup = vmid*2
    alterparam period=62.5u
    alterparam release=62.5u
    alterparam stop=250u
    alterparam rangev=$&vsup
    reset
    let tper = 62.5u
    let tend = 250u
  else
    let tper = 250u
    let tend = 1m
  end
* step at most T/2000, because the outputs snap within one step and a coarser grid quantises the delay
  let tmax = tper/2000
  tran $&tmax $&tend 0 $&tmax
  let vmid = v(half)[0]
  let vh = vmid

* take the last whole period, both triangle crossings, and each output's following edge
  let t0 = tend - tper - tper/8
  let t1 = tend
  let txr = -1
  let txf = -1
  let tcf = -1
  let tcr = -1
  let tsf = -1
  let tsr = -1
  meas tran txr when v(tri)=v(triref) rise=1 td=$&t0
  meas tran txf when v(tri)=v(triref) fall=1 td=$&t0
  meas tran tcf when v(cmp)=$&vh fall=1 td=$&txr
  meas tran tcr when v(cmp)=$&vh rise=1 td=$&txf
  let tsw = txr - tper/8
  meas tran tsf when v(sqt)=$&vh fall=1 td=$&tsw
  let tsw = txf - tper/8
  meas tran tsr when v(sqt)=$&vh rise=1 td=$&tsw
  meas tran icmp avg i(vddc) from=$&t0 to=$&t1
  meas tran isq avg i(vdds) from=$&t0 to=$&t1
  let crise = (tcf - txr)/tper*100
  let cfall = (tcr - txf)/tper*100
  let srise = (tsf - txr)/tper*100
  let sfall = (tsr - txf)/tper*100
  let worst = crise
  if cfall > crise
    let worst = cfall
  end
  let smean = (srise + sfall)/2
  let diff = smean - (crise + cfall)/2
  let ina = -icmp*1e9
  let isna = -isq*1e9
  if txr < t0 or txf < t0 or tcf < txr or tcr < txf or tsf < t0 or tsr < t0
    echo "error: a crossing or an output edge is missing"
    let worst = 1000
  end

* kick on the signal comparator's input at each square edge, and the other way round
* The step in TRI-TRIREF across an edge, less the triangle's own slope over the same span, read 2 and 4 us
* (range A) each side of the edge.
  let dif = v(tri) - v(triref)
  let span = tper/125
  let worstkick = 0
  foreach edge tsf tsr tcf tcr
    let te = $edge
    let ta = te - 2*span
    let tb = te - span
    let tc = te + span
    let td = te + 2*span
    meas tran ka find dif at=$&ta
    meas tran kb find dif at=$&tb
    meas tran kc find dif at=$&tc
    meas tran kd find dif at=$&td
    let kick = abs((kc - kb) - ((kb - ka) + (kd - kc))/2*2)*1000
    if kick > worstkick
      let worstkick = kick
    end
  end

* print the figures of this range
  if $rng = 1
    echo "a_pct = $&worst"
    echo "a_tri_rise_pct = $&crise"
    echo "a_tri_fall_pct = $&cfall"
    echo "a_square_rise_pct = $&srise"
    echo "a_square_fall_pct = $&sfall"
    echo "a_square_minus_signal_pct = $&diff"
    echo "kick_a_mv = $&worstkick"
    echo "i_cmp_a_na = $&ina"
    echo "i_square_a_na = $&isna"
  else
    echo "b_pct = $&worst"
    echo "b_tri_rise_pct = $&crise"
    echo "b_tri_fall_pct = $&cfall"
    echo "b_square_rise_pct = $&srise"
    echo "b_square_fall_pct = $&sfall"
    echo "b_square_minus_signal_pct = $&diff"
    echo "kick_b_mv = $&worstkick"
    echo "i_cmp_b_na = $&ina"
    echo "i_square_b_na = $&isna"
  end
end
.endc
.end

Comparator delay on the triangle slope, both ranges
.include $ROOT/bench/host.spice

* range A timing, range B set in the control section
.param period=250u release=250u stop=1m rangev=0

* supply, reference and bias
VDD vdd 0 {vdd}
VDDC vddc 0 {vdd}
XREF vdd iref host_iref
VRANGE range 0 {rangev}
VHALF half 0 {vdd/2}
XBIAS vdd 0 iref range ifilt itri icmp vdd vdd vdd vdd bias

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
XFILT vdd 0 inp inn outp outn ifilt outcm biquad

* comparator under test on its own supply, XOR as its load
XCMP vddc 0 outp outn tri triref icmp trimp trimn out comparator
XLOAD vdd 0 out 0 rect xor2

* start the mid-supply nodes near VDD/2
* The triangle's divider carries only a few pA at ss_cold, and the operating point does not converge there from zero.
.nodeset v(xtri.mid)={vdd/2} v(tri)={vdd/2} v(xtri.mean)={vdd/2} v(triref)={vdd/2}

* integrate with gear
* The trapezoidal rule rings on OUT by a few mV each step, which puts about 0.2 uA of alternating noise on the supply current.
.option method=gear

.control
save v(tri) v(triref) v(out) v(half) i(vddc)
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
* step at most T/2000, because the output snaps within one step and a coarser grid quantises the delay
  let tmax = tper/2000
  tran $&tmax $&tend 0 $&tmax
  let vmid = v(half)[0]
  let vh = vmid

* take the last whole period, both triangle crossings
  let t0 = tend - tper - tper/8
  let t1 = tend
  let txr = -1
  let txf = -1
  let tof = -1
  let tor = -1
  meas tran txr when v(tri)=v(triref) rise=1 td=$&t0
  meas tran txf when v(tri)=v(triref) fall=1 td=$&t0
  meas tran tof when v(out)=$&vh fall=1 td=$&txr
  meas tran tor when v(out)=$&vh rise=1 td=$&txf
  meas tran icmp avg i(vddc) from=$&t0 to=$&t1
  let drise = (tof - txr)/tper*100
  let dfall = (tor - txf)/tper*100
  let worst = drise
  if dfall > drise
    let worst = dfall
  end
  let ina = -icmp*1e9
  if txr < t0 or txf < t0 or tof < txr or tor < txf
    echo "error: a crossing or an output edge is missing"
    let worst = 1000
  end

* print the figures of this range
  if $rng = 1
    echo "a_pct = $&worst"
    echo "a_tri_rise_pct = $&drise"
    echo "a_tri_fall_pct = $&dfall"
    echo "i_cmp_a_na = $&ina"
  else
    echo "b_pct = $&worst"
    echo "b_tri_rise_pct = $&drise"
    echo "b_tri_fall_pct = $&dfall"
    echo "i_cmp_b_na = $&ina"
  end
end
.endc
.end

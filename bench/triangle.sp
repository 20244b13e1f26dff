Triangle generator, both ranges
.include $ROOT/bench/host.spice

* range A timing, range B set in the control section
.param tramp=100u period=250u release=1.1m stepat=7m holdat=11m rangev=0
+ istep={iref*4m} ihold={iref*8.5m}

* supplies and reference, ramped together with RST_N held low
VDD vdd 0 pwl(0 0 {tramp} {vdd})
VDDT vddt 0 pwl(0 0 {tramp} {vdd})
XREF vdd iref host_iref_ramp
VRANGE range 0 pwl(0 0 {tramp} {rangev})
VHALF half 0 {vdd/2}

* bias, unused legs returned to the bench supply
XBIAS vdd 0 iref range vdd itri icmp isq vdd vdd vdd bias

* clock and reset through kit buffers
* The clock runs from a quarter period before release, so the first phase after release is a quarter period high.
VCLK clkin 0 pulse(0 {vdd} {release-period/4} 2n 2n {period/2-2n} {period})
XBC clkin 0 0 vdd vdd triclk sky130_fd_sc_hd__buf_1
VRST rstin 0 pwl(0 0 {release} 0 {release+2n} {vdd})
XBR rstin 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_1

* device under test
XTRI vddt 0 triclk rst_n itri tri triref triangle

* comparator loads as in the channel
* The signal instance rests with both inputs at 0.8 V, the square instance has both inputs on one node, and one XOR loads both outputs.
VCM cm 0 pwl(0 0 {tramp} 0.8)
VOCM outcm 0 pwl(0 0 {tramp} 0.8)
XCMP vdd 0 cm cm tri triref icmp trimps trimns cmp comparator
XSQ vdd 0 outcm outcm tri triref isq trimpq trimnq sqt comparator
XX vdd 0 cmp sqt rect xor2
CWT tri 0 5f
CWR triref 0 5f

* servo step, then an imbalance of a 3-sigma die, injected into TRI
* A current source stands for a high-impedance injection device. The step is 3 % of the up current, so the servo stays linear. The imbalance is 6.8 % of the up current drawn from TRI, three times the one-sigma up/down mismatch of 2.26 % that a 60-sample Monte Carlo run of the sources gave at tt.
ISTEP 0 tri pwl(0 0 {stepat} 0 {stepat+10u} {istep} {holdat} {istep} {holdat+10u} {-ihold})

.control
save v(tri) v(triref) v(half) v(itri) i(vddt)
let vmid = 0

* run range A, then range B with RANGE high and the clock four times faster
foreach rng 1 2
  if $rng = 2
    let vsup = vmid*2
    alterparam period=62.5u
    alterparam stepat=3.5m
    alterparam holdat=5.5m
    alterparam rangev=$&vsup
    alterparam istep={iref*16m}
    alterparam ihold={iref*34m}
    reset
    let tper = 62.5u
    let tstp = 3.5m
    let thld = 5.5m
    let tend = 6.5m
  else
    let tper = 250u
    let tstp = 7m
    let thld = 11m
    let tend = 14m
  end
  let trel = 1.1m
  let tmax = tper/100
  tran $&tmax $&tend 0 $&tmax
  let vmid = v(half)[0]

* take the last whole period before the step, rising edge first
  let k = floor((tstp - trel + tper/4)/tper) - 1
  let t0 = trel - tper/4 + k*tper
  let t1 = t0 + tper
  meas tran trimax max v(tri) from=$&t0 to=$&t1
  meas tran trimin min v(tri) from=$&t0 to=$&t1
  meas tran refmax max v(triref) from=$&t0 to=$&t1
  meas tran refmin min v(triref) from=$&t0 to=$&t1

* average over a period that starts a quarter in
* A window edge costs about one time step of error in an average, so the edges are put where TRI crosses its mean.
  let tm0 = t0 + tper/4
  let tm1 = tm0 + tper
  meas tran triavg avg v(tri) from=$&tm0 to=$&tm1
  meas tran refavg avg v(triref) from=$&tm0 to=$&tm1
  meas tran midavg avg v(itri) from=$&tm0 to=$&tm1
  meas tran iavg avg i(vddt) from=$&tm0 to=$&tm1
  let pp = (trimax - trimin)*1000
  let refwander = (refavg - triavg)*1000
  let ripple = (refmax - refmin)*1000
  let idd = -iavg*1e9

* compare slopes over the middle 60 % of each phase
  let ta = t0 + 0.1*tper
  let tb = t0 + 0.4*tper
  let tc = t0 + 0.6*tper
  let td = t0 + 0.9*tper
  meas tran va find v(tri) at=$&ta
  meas tran vb find v(tri) at=$&tb
  meas tran vc find v(tri) at=$&tc
  meas tran vd find v(tri) at=$&td
  let slopeerr = ((vb - va)/(vc - vd) - 1)*100

* time TRI spends above TRIREF against the time below
  let tup = -1
  let tdown = -1
  meas tran tup when v(tri)=v(triref) rise=1 td=$&t0
  meas tran tdown when v(tri)=v(triref) fall=1 td=$&tup
  let width = (2*(tdown - tup)/tper - 1)*100
  if tup < t0 or tdown < tup or tdown > t1
    echo "error: TRI does not cross TRIREF twice in the period"
    let width = 1000
  end

* settle from release to the mean of the four periods before the step
  let t2 = tm1 - 4*tper
  meas tran final avg v(triref) from=$&t2 to=$&tm1
  let window = (time gt trel)*(time lt tm1)
  let outside = (abs(v(triref) - final) gt 2m)*window
  let settle2 = (vecmax(outside*time) - trel)*1000
  let outside = (abs(v(triref) - final) gt 5m)*window
  let settle5 = (vecmax(outside*time) - trel)*1000
  if settle2 lt 0
    let settle2 = 0
  end
  if settle5 lt 0
    let settle5 = 0
  end

* follow TRI's true mean period by period after the servo step
* TRIREF lags through the second follower, so the loop's own peaking is read on TRI.
  let tj = tm0 + (floor((tstp - tm0)/tper) + 1)*tper
  let tq = tm0 + (floor((thld - tm0)/tper) - 4)*tper
  let tr = tq + 4*tper
  let peak = 0
  let pmean = 0
  while tj + tper le tr
    let tk = tj + tper
    meas tran pmean avg v(tri) from=$&tj to=$&tk
    if pmean > peak
      let peak = pmean
    end
    let tj = tk
  end
  meas tran endavg avg v(tri) from=$&tq to=$&tr
  let rise = endavg - triavg
  let overshoot = (peak - endavg)/rise*100
  if rise lt 5m
    echo "error: servo step of $&rise V is too small to read"
    let overshoot = 1000
  end

* read the shift of TRI's mean that the 3-sigma imbalance leaves
  let t5 = tm0 + (floor((tend - tm0)/tper) - 4)*tper
  let t6 = t5 + 4*tper
  meas tran holdavg avg v(tri) from=$&t5 to=$&t6
  let hold = (holdavg - triavg)*1000

* print the figures of this range
  if $rng = 1
    echo "pp_a_mv = $&pp"
    echo "mid_a_v = $&midavg"
    echo "mean_a_v = $&triavg"
    echo "triref_err_a_mv = $&refwander"
    echo "width_err_a_pct = $&width"
    echo "slope_err_a_pct = $&slopeerr"
    echo "ripple_a_mv = $&ripple"
    echo "settle_2mv_a_ms = $&settle2"
    echo "settle_5mv_a_ms = $&settle5"
    echo "overshoot_a_pct = $&overshoot"
    echo "servo_3sigma_a_mv = $&hold"
    echo "idd_a_na = $&idd"
  else
    echo "pp_b_mv = $&pp"
    echo "mid_b_v = $&midavg"
    echo "mean_b_v = $&triavg"
    echo "triref_err_b_mv = $&refwander"
    echo "width_err_b_pct = $&width"
    echo "slope_err_b_pct = $&slopeerr"
    echo "ripple_b_mv = $&ripple"
    echo "settle_2mv_b_ms = $&settle2"
    echo "settle_5mv_b_ms = $&settle5"
    echo "overshoot_b_pct = $&overshoot"
    echo "servo_3sigma_b_mv = $&hold"
    echo "idd_b_na = $&idd"
  end
end
.endc
.end

Triangle generator, both ranges
.include $ROOT/bench/host.spice

* range A timing, range B set in the control section
.param period=250u release=250u stepat=6m stop=10m rangev=0 istep={iref*4m}

* supply and reference
VDD vdd 0 {vdd}
VDDT vddt 0 {vdd}
XREF vdd iref host_iref
VRANGE range 0 {rangev}
VHALF half 0 {vdd/2}

* unused legs return to the bench supply
XBIAS vdd 0 iref range vdd itri vdd vdd vdd vdd vdd bias

* clock and reset through kit buffers
* The clock runs from a quarter period before release, so the first phase after release is a quarter period high.
VCLK clkin 0 pulse(0 {vdd} {release-period/4} 2n 2n {period/2-2n} {period})
XBC clkin 0 0 vdd vdd triclk sky130_fd_sc_hd__buf_1
VRST rstin 0 pwl(0 0 {release} 0 {release+2n} {vdd})
XBR rstin 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_1

* device under test
XTRI vddt 0 triclk rst_n itri tri triref triangle

* comparator input load, estimate
CLT tri 0 30f
CLR triref 0 30f

* start the mid-supply nodes near VDD/2
* The divider carries only a few pA at ss_cold, and the operating point does not converge there from zero.
.nodeset v(xtri.mid)={vdd/2} v(tri)={vdd/2} v(xtri.mean)={vdd/2} v(triref)={vdd/2}

* servo step, injected into TRI
* A current source stands for a high-impedance injection device. The step is about 3 % of the up current, so the servo stays linear.
ISTEP 0 tri pwl(0 0 {stepat} 0 {stepat+10u} {istep})

.control
save v(tri) v(triref) v(half) i(vddt)
let vmid = 0

* run range A, then range B with RANGE high and the clock four times faster
foreach rng 1 2
  if $rng = 2
    let vsup = vmid*2
    alterparam period=62.5u
    alterparam release=100u
    alterparam stepat=2m
    alterparam stop=3m
    alterparam rangev=$&vsup
    alterparam istep={iref*16m}
    reset
    let tper = 62.5u
    let trel = 100u
    let tstp = 2m
    let tend = 3m
  else
    let tper = 250u
    let trel = 250u
    let tstp = 6m
    let tend = 10m
  end
  let tmax = tper/100
  tran $&tmax $&tend 0 $&tmax
  let vmid = v(half)[0]

  * take the last whole period before the step, rising edge first
  let k = floor((tstp - trel + tper/4)/tper) - 1
  let t0 = trel - tper/4 + k*tper
  let t1 = t0 + tper
  meas tran trimax max v(tri) from=$&t0 to=$&t1
  meas tran trimin min v(tri) from=$&t0 to=$&t1
  meas tran refavg avg v(triref) from=$&t0 to=$&t1
  meas tran refmax max v(triref) from=$&t0 to=$&t1
  meas tran refmin min v(triref) from=$&t0 to=$&t1
  meas tran iavg avg i(vddt) from=$&t0 to=$&t1
  let pp = (trimax - trimin)*1000
  let meanerr = (refavg - vmid)*1000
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

  * find the last time outside a 2 mV band about the settled mean
  let outside = (abs(v(triref) - refavg) gt 2m)*(time lt t1)
  let tset = vecmax(outside*time)
  let settle = (tset - trel)*1000
  if settle lt 0
    let settle = 0
  end

  * read the servo step from the mean before, its peak and the mean at the end
  let t2 = tend - tper
  let t3 = tstp + tper/4
  meas tran endavg avg v(triref) from=$&t2 to=$&tend
  meas tran peak max v(triref) from=$&t3 to=$&tend
  let rise = endavg - refavg
  let overshoot = (peak - endavg)/rise*100
  if rise lt 5m
    echo "error: servo step of $&rise V is too small to read"
    let overshoot = 1000
  end

  * print the figures of this range
  if $rng = 1
    echo "pp_a_mv = $&pp"
    echo "mean_a_mv = $&meanerr"
    echo "slope_err_a_pct = $&slopeerr"
    echo "ripple_a_mv = $&ripple"
    echo "settle_a_ms = $&settle"
    echo "overshoot_a_pct = $&overshoot"
    echo "idd_a_na = $&idd"
  else
    echo "pp_b_mv = $&pp"
    echo "mean_b_mv = $&meanerr"
    echo "slope_err_b_pct = $&slopeerr"
    echo "ripple_b_mv = $&ripple"
    echo "settle_b_ms = $&settle"
    echo "overshoot_b_pct = $&overshoot"
    echo "idd_b_na = $&idd"
  end
end
.endc
.end

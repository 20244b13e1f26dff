Biquad passband noise against full scale, both ranges
.include $ROOT/bench/host.spice
* The noise is an estimate from .noise at the operating point, because ngspice devices are silent in transient.
* KLU breaks .noise, so this deck keeps the default sparse solver.

* range A timing, range B set in the control section
.param period=250u release=250u rangev=0

* supplies and bias
VDD vdd 0 {vdd}
XREF vdd iref host_iref
VRANGE range 0 {rangev}
XBIAS vdd 0 iref range ifilt itri icmp isq vdd vdd vdd bias

* triangle, clock and reset through kit buffers
VCLK clkin 0 pulse(0 {vdd} {release-period/4} 2n 2n {period/2-2n} {period})
XBC clkin 0 0 vdd vdd triclk sky130_fd_sc_hd__buf_1
VRST rstin 0 pwl(0 0 {release} 0 {release+2n} {vdd})
XBR rstin 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_1
XTRI vdd 0 triclk rst_n itri tri triref triangle

* comparators decided in the operating point, as in the filter benches
VTOFS trc tri pwl(0 0.1 10u 0.1 20u 0)
XCMP vdd 0 outp outn trc triref icmp trimp trimn cmp comparator
XSQ vdd 0 outcm outcm trc triref isq sqtrimp sqtrimn sqt comparator

* XOR input and wire on each comparator output
* The XOR itself is left out, because it loads no node of the filter and its edges cost a third of the run.
CCMP cmp 0 3f
CSQT sqt 0 3f


* host input, 10 kOhm a side
VIP sip 0 dc 0.9 ac 0.5
VIN sin 0 dc 0.9 ac 0.5 180
RIP sip inp 10k
RIN sin inn 10k

* device under test
XDUT vdd 0 inp inn outp outn ifilt outcm vdd biquad

.control
set vsup = 0

foreach rng 1 2

  * switch to range B with RANGE high and the clock four times faster
  if $rng = 2
    alterparam period=62.5u
    alterparam release=62.5u
    alterparam rangev=$vsup
    reset
    set tper = 62.5u
    set tend = 1.25m
  else
    set tper = 250u
    set tend = 3m
  end

  * find the -3 dB band of OUTP-OUTN
  op
  let vsup = v(vdd)
  set vsup = $&vsup
  ac dec 200 50 80k
  let vdm = mag(v(outp) - v(outn))
  meas ac gpk max vdm
  let glo = gpk/sqrt(2)
  meas ac flo when vdm=glo rise=1
  meas ac fhi when vdm=glo fall=last
  set flo = $&flo
  set fhi = $&fhi

  * integrate the differential output noise over that band
  noise v(outp,outn) vip lin 400 $flo $fhi
  let vn = onoise_total
  set vn = $&vn

  * take full scale from the triangle, half its peak-to-peak as differential peak
  let tmax = $tper/20
  let ta = $tend - $tper
  set ta = $&ta
  save tri
  tran $&tmax $tend 0 $&tmax
  meas tran trimax max v(tri) from=$ta to=$tend
  meas tran trimin min v(tri) from=$ta to=$tend
  let fs = (trimax - trimin)/2
  if fs < 0.05
    echo "error: triangle of $&fs V peak cannot set full scale"
    let fs = 1e-3
  end

  * compare the noise with a full-scale sine
  let vn_uv = $vn*1e6
  let below = 20*log10(fs/sqrt(2)/$vn)
  let fs_mv = fs*1000
  if $rng = 2
    echo "noise_b_uv = $&vn_uv"
    echo "fs_b_mv = $&fs_mv"
    echo "below_fs_b_db = $&below"
  else
    echo "noise_a_uv = $&vn_uv"
    echo "fs_a_mv = $&fs_mv"
    echo "below_fs_a_db = $&below"
  end
end
.endc
.end

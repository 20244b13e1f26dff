Biquad start-up after a supply ramp, both ranges
.include $ROOT/bench/host.spice

* Two copies of the filter run side by side in one transient. The ramp copy powers up from zero with
* RST_N held low and is released at 1 ms, as the channel is. The reference copy starts from its
* operating point with the biquad out of reset. Both get the same tone, so the tone's own build-up
* drops out of the gain comparison.

* range A timing, range B set in the control section
.param period=250u release=1m tramp=100u rangev=0

* reference copy: supplies and bias
VDDO vddo 0 {vdd}
VDDFO vddfo 0 {vdd}
XREFO vddo irefo host_iref
VRANGEO rangeo 0 {rangev*vdd}
XBIASO vddo 0 irefo rangeo ifilto itrio icmpo isqo vddo vddo vddo bias

* ramp copy: supplies and bias, RANGE following the supply as a host pin does
VDDR vddr 0 pwl(0 0 {tramp} {vdd})
VDDFR vddfr 0 pwl(0 0 {tramp} {vdd})
XREFR vddr irefr host_iref_ramp
VRANGER ranger 0 pwl(0 0 {tramp} {rangev*vdd})
XBIASR vddr 0 irefr ranger ifiltr itrir icmpr isqr vddr vddr vddr bias

* clock and reset from the host through kit buffers
* The clock runs from a quarter period before release, so the first phase after release is a quarter period high.
VCLK clkin 0 pulse(0 {vdd} {release-period/4} 2n 2n {period/2-2n} {period})
VRST rstin 0 pwl(0 0 {release} 0 {release+2n} {vdd})
XBCO clkin 0 0 vddo vddo triclko sky130_fd_sc_hd__buf_1
XBRO rstin 0 0 vddo vddo rst_no sky130_fd_sc_hd__buf_1
XBCR clkin 0 0 vddr vddr triclkr sky130_fd_sc_hd__buf_1
XBRR rstin 0 0 vddr vddr rst_nr sky130_fd_sc_hd__buf_1

* triangles
XTRIO vddo 0 triclko rst_no itrio trio trirefo triangle
XTRIR vddr 0 triclkr rst_nr itrir trir trirefr triangle

* signal and square comparators of each copy
* The TRI inputs are lifted by 100 mV until release, as in the channel runs, so both comparators rest decided.
VTOFSO trco trio pwl(0 0.1 {release} 0.1 {release+10u} 0)
VTOFSR trcr trir pwl(0 0.1 {release} 0.1 {release+10u} 0)
XCMPO vddo 0 outpo outno trco trirefo icmpo trimpo trimno cmpo comparator
XSQO vddo 0 outcmo outcmo trco trirefo isqo sqtrimpo sqtrimno sqto comparator
XCMPR vddr 0 outpr outnr trcr trirefr icmpr trimpr trimnr cmpr comparator
XSQR vddr 0 outcmr outcmr trcr trirefr isqr sqtrimpr sqtrimnr sqtr comparator

* XOR input and wire on each comparator output
CCMPO cmpo 0 3f
CSQTO sqto 0 3f
CCMPR cmpr 0 3f
CSQTR sqtr 0 3f

* host input, 10 kOhm a side about a 0.9 V common mode, tone from release on
VCM cm 0 0.9
VIP sip cm dc 0 ac 0.5 sin(0 0 500 {release} 0)
VIN sin cm dc 0 ac 0.5 180 sin(0 0 500 {release} 0)
RIPO sip inpo 10k
RINO sin inno 10k
RIPR sip inpr 10k
RINR sin innr 10k

* devices under test, the reference held out of reset
XDUTO vddfo 0 inpo inno outpo outno ifilto outcmo vddo biquad
XDUTR vddfr 0 inpr innr outpr outnr ifiltr outcmr rst_nr biquad

.control
set failed = 0

foreach rngv 0 1

  * set the range: RANGE high and the clock four times faster in range B
  * The gain is read over the last whole tone periods before tend, 10 ms after release in range A and 3 ms in range B.
  * The biquad holds its gate lines for up to 3.5 ms after release in range A, and a Q of 3 at 500 Hz
  * then needs about 5 ms more to build the tone to within a decibel of the reference copy's.
  if $rngv = 1
    set rng = b
    alterparam period=62.5u
    alterparam rangev=1
    reset
    set tper = 62.5u
    set tend = 4m
    set nper = 2
  else
    set rng = a
    set tper = 250u
    set tend = 11m
    set nper = 1
  end

  * find the reference copy's centre frequency and peak gain
  echo "range $rng: running the AC sweep"
  if $rngv = 1
    ac dec 100 200 80k
  else
    ac dec 100 50 20k
  end
  let vdm = mag(v(outpo) - v(outno))
  let fcoarse = 1k
  meas ac fcoarse max_at vdm
  let fa = fcoarse*0.97
  let fb = fcoarse*1.03
  ac lin 61 $&fa $&fb
  let vdm = mag(v(outpo) - v(outno))
  let gpk = 0
  let fc = 0
  meas ac gpk max vdm
  meas ac fc max_at vdm
  if fc > 0 and gpk > 0
    set fc = $&fc
    set gpk = $&gpk
  else
    echo "error: range $rng has no band peak"
    set fc = 500
    set gpk = 1
    set failed = 1
  end
  echo "fc_{$rng}_hz = $fc"

  * apply a tone at fc, 10 mV differential peak at the reference output
  let amp = 0.005/$gpk
  alter @vip[sin] = [ 0 $&amp $fc 1m 0 ]
  let ampn = -amp
  alter @vin[sin] = [ 0 $&ampn $fc 1m 0 ]

  * run the ramp, the reset and the release
  echo "range $rng: running the ramp and release"
  let tstep = $tper/25
  save outpo outno outcmo outpr outnr outcmr vddfo#branch vddfr#branch
  tran $&tstep $tend 0 $&tstep

  * preset every measure to an impossible value, because a failed measure leaves it unchanged
  let iqo = 1
  let iqr = 1
  let cmo = 10
  let cmr = 10
  let cmh = 10
  let oc = 0
  let os = 0
  let rc = 0
  let rs = 0

  * read the working current of the reference and the ramp copy's current in reset
  let tq = 1m - 2*$tper
  set tq = $&tq
  meas tran iqo avg vddfo#branch from=$tq to=1m
  meas tran iqr avg vddfr#branch from=$tq to=1m
  if iqo > 0
    echo "error: range $rng supply current not read"
  end
  let idd_na = -iqo*1e9
  let idd_reset_na = -iqr*1e9
  echo "idd_{$rng}_na = $&idd_na"
  echo "idd_reset_{$rng}_na = $&idd_reset_na"

  * compare each copy's output common mode with its OUTCM over the last 0.5 ms
  let tcm = $tend - 0.5m
  set tcm = $&tcm
  let ecmo = (v(outpo) + v(outno))/2 - v(outcmo)
  let ecmr = (v(outpr) + v(outnr))/2 - v(outcmr)
  meas tran cmo avg ecmo from=$tcm to=$tend
  meas tran cmr avg ecmr from=$tcm to=$tend
  let cm_ref_mv = cmo*1000
  let cm_err_mv = cmr*1000
  if cmo = 10 or cmr = 10
    echo "error: range $rng output common mode not read"
  end
  echo "startup_cm_ref_{$rng}_mv = $&cm_ref_mv"
  echo "startup_cm_err_{$rng}_mv = $&cm_err_mv"

  * read the output common mode half a millisecond after release
  meas tran cmh find ecmr at=1.5m
  let cm_half_mv = cmh*1000
  if cmh = 10
    echo "error: range $rng output common mode after release not read"
  end
  echo "startup_cm_half_{$rng}_mv = $&cm_half_mv"

  * compare the tone's fundamental in both copies over the last whole periods
  let tg = $tend - $nper/$fc
  set tg = $&tg
  let cosw = cos(2*pi*$fc*time)
  let sinw = sin(2*pi*$fc*time)
  let vdo = v(outpo) - v(outno)
  let vdr = v(outpr) - v(outnr)
  let vdoc = vdo*cosw
  let vdos = vdo*sinw
  let vdrc = vdr*cosw
  let vdrs = vdr*sinw
  meas tran oc integ vdoc from=$tg to=$tend
  meas tran os integ vdos from=$tg to=$tend
  meas tran rc integ vdrc from=$tg to=$tend
  meas tran rs integ vdrs from=$tg to=$tend
  let ampo = sqrt(oc^2 + os^2)*2*$fc/$nper
  let ampr = sqrt(rc^2 + rs^2)*2*$fc/$nper
  let ampo_mv = ampo*1000
  echo "tone_ref_{$rng}_mv = $&ampo_mv"
  if ampo > 1m
    let gain_db = 20*log10((ampr + 1n)/ampo)
  else
    echo "error: range $rng reference tone of $&ampo_mv mV is too small to read"
    let gain_db = -1000
  end
  echo "startup_gain_{$rng}_db = $&gain_db"
end

if $failed = 1
  echo "error: a band peak was not found, every figure above it is void"
end
.endc
.end

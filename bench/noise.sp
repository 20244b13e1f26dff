Biquad passband noise against full scale, both ranges
.include $ROOT/bench/host.spice
* The noise is an estimate from .noise at the operating point, because ngspice devices are silent in transient.
* KLU breaks .noise, so this deck keeps the default sparse solver.

* supplies and bias
VDD vdd 0 {vdd}
XREF vdd iref host_iref
VRANGE range 0 0
XBIAS vdd 0 iref range ifilt vdd icmp vdd vdd vdd vdd bias

* comparator as the load, decided as in the filter benches
VHALF half 0 {vdd/2}
VTOP tri half 0.1
XCMP vdd 0 outp outn tri half icmp trimp trimn cmpout comparator

* audio input, 10 kOhm a side
VIP sip 0 dc 0.9 ac 0.5
VIN sin 0 dc 0.9 ac 0.5 180
RIP sip inp 10k
RIN sin inn 10k

* device under test
XDUT vdd 0 inp inn outp outn ifilt outcm biquad

.control
op
let vsup = v(vdd)
set vsup = $&vsup

foreach step 0 1
  if $step > 0
    alter vrange dc = $vsup
  end

  * find the -3 dB band of OUTP-OUTN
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
  let vn_uv = vn*1e6
  let below = 20*log10(70.7m/vn)
  if $step > 0
    echo "noise_b_uv = $&vn_uv"
    echo "below_fs_b_db = $&below"
  else
    echo "noise_a_uv = $&vn_uv"
    echo "below_fs_a_db = $&below"
  end
end
.endc
.end

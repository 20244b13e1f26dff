Biquad range B: centre frequency, Q, compression, ring and common-mode step
.include $ROOT/bench/host.spice

* range B timing
* The triangle is held in reset from thold on, which the tone run sets.
.param period=62.5u release=62.5u thold=1

* supplies, the biquad on its own source
VDD vdd 0 {vdd}
VDDF vddf 0 {vdd}
XREF vdd iref host_iref
VRANGE range 0 {vdd}

* bias cell, unused legs parked on the supply
XBIAS vdd 0 iref range ifilt itri icmp isq vdd vdd vdd bias

* triangle, clock and reset through kit buffers
* The clock runs from a quarter period before release, so the first phase after release is a quarter period high.
VCLK clkin 0 pulse(0 {vdd} {release-period/4} 2n 2n {period/2-2n} {period})
XBC clkin 0 0 vdd vdd triclk sky130_fd_sc_hd__buf_1
VRST rstin 0 pwl(0 0 {release} 0 {release+2n} {vdd} {thold} {vdd} {thold+2n} 0)
XBR rstin 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_1
XTRI vdd 0 triclk rst_n itri tri triref triangle

* signal and square comparators
* VTOFS lifts the comparators' TRI input by 100 mV whenever the triangle is in reset, so both rest decided.
* At time zero that keeps an exactly balanced comparator, with its Miller-boosted input, out of the operating point and the AC run.
VTOFS trc tri pwl(0 0.1 10u 0.1 20u 0 {thold} 0 {thold+10u} 0.1)
XCMP vdd 0 outp outn trc triref icmp trimp trimn cmp comparator
XSQ vdd 0 outcm outcm trc triref isq sqtrimp sqtrimn sqt comparator

* XOR input and wire on each comparator output
* The XOR itself is left out, because it loads no node of the filter and its edges cost a third of the run.
CCMP cmp 0 3f
CSQT sqt 0 3f

* host input, 10 kOhm a side about a 0.9 V common mode
* Each tone is a pair of sources, the second starting a whole number of periods later with the opposite sign, so the tone stops exactly.
VCM cm0 0 0.9
VSTEP cm cm0 pulse(0 0.1 1 1u 1u 1 2)
VIP sip sip1 dc 0 ac 0.5 sin(0 0 2000 10m 0)
VIP1 sip1 sip2 dc 0 sin(0 0 2000 10m 0)
VIP2 sip2 sip3 dc 0 sin(0 0 2000 10m 0)
VIP3 sip3 sip4 dc 0 sin(0 0 2000 10m 0)
VIP4 sip4 sip5 dc 0 sin(0 0 2000 10m 0)
VIP5 sip5 cm dc 0 sin(0 0 2000 10m 0)
VIN sin sin1 dc 0 ac 0.5 180 sin(0 0 2000 10m 0)
VIN1 sin1 sin2 dc 0 sin(0 0 2000 10m 0)
VIN2 sin2 sin3 dc 0 sin(0 0 2000 10m 0)
VIN3 sin3 sin4 dc 0 sin(0 0 2000 10m 0)
VIN4 sin4 sin5 dc 0 sin(0 0 2000 10m 0)
VIN5 sin5 cm dc 0 sin(0 0 2000 10m 0)
RIP sip inp 10k
RIN sin inn 10k

* device under test
XDUT vddf 0 inp inn outp outn ifilt outcm vdd biquad

.control
set tper = 62.5u
set trest = 1.25m

* read the output common mode at rest
op
let out_cm = (v(outp) + v(outn))/2
echo "out_cm_v = $&out_cm"

* find the centre frequency and the -3 dB band
echo "running the AC sweep"
ac dec 200 200 80k
let vdm = mag(v(outp) - v(outn))
meas ac gpk max vdm
let glo = gpk/sqrt(2)
meas ac flo when vdm=glo rise=1
meas ac fhi when vdm=glo fall=last
meas ac fcoarse max_at vdm
set flo = $&flo
set fhi = $&fhi

* refine the peak on a linear grid
let fa = fcoarse*0.97
let fb = fcoarse*1.03
ac lin 121 $&fa $&fb
let vdm = mag(v(outp) - v(outn))
meas ac gpk max vdm
meas ac fc max_at vdm
let flo = $flo
let fhi = $fhi
if flo > 0 and fhi > flo and fc > flo
  let q = fc/(fhi - flo)
else
  echo "error: the -3 dB band was not found"
  let q = 0
end
let gain_db = 20*log10(gpk)
echo "fc_hz = $&fc"
echo "q = $&q"
echo "gain_db = $&gain_db"
set fc = $&fc
set gpk = $&gpk

* run the triangle with its comparator loads
echo "running the triangle"
let tmax = $tper/20
save tri
tran $&tmax $trest 0 $&tmax

* take the triangle's peak-to-peak over its last period
let ta = $trest - $tper
meas tran trimax max v(tri) from=$&ta to=$trest
meas tran trimin min v(tri) from=$&ta to=$trest
let tri_pp_mv = (trimax - trimin)*1000
echo "tri_pp_mv = $&tri_pp_mv"

* size full scale from the triangle, half its peak-to-peak as differential peak
let fs = tri_pp_mv/2000
if fs < 0.05 or fs > 0.3
  echo "error: triangle of $&tri_pp_mv mV cannot set full scale"
  let fs = 0.1
end
let fs_mv = fs*1000
echo "fs_mv = $&fs_mv"

* schedule -20 dBFS, full scale and a tone for a 300 mV triangle, five periods each, then 10 ms of silence
* The small tone goes first, because a larger one rings into whatever follows it.
* Each tone starts a quarter period after the one before, so what the previous tone leaves ringing is in quadrature and drops out of the amplitude to first order.
* The input common mode steps up by 100 mV as the last tone stops, so its response and the ring share the silence.
* The triangle is held for the silence, which tests only the filter's own ring and pays for no comparator decisions.
let fburst = $fc
let t0 = $trest
let t1 = t0 + 5/fburst
let t2 = t1 + 5/fburst
let t3 = t2 + 5/fburst
let t4 = t3 + 10m
alterparam thold = $&t3
reset
let amp = fs/$gpk/2
let ampn = -amp
let amps = amp/10
let ampsn = -amps
let ampm = 0.15/$gpk/2
let ampmn = -ampm
alter @vstep[pulse] = [ 0 0.1 $&t3 1u 1u 1 2 ]
alter @vip[sin] = [ 0 $&amps $&fburst $&t0 0 ]
alter @vip1[sin] = [ 0 $&ampsn $&fburst $&t1 0 ]
alter @vip2[sin] = [ 0 $&amp $&fburst $&t1 0 90 ]
alter @vip3[sin] = [ 0 $&ampn $&fburst $&t2 0 90 ]
alter @vip4[sin] = [ 0 $&ampm $&fburst $&t2 0 180 ]
alter @vip5[sin] = [ 0 $&ampmn $&fburst $&t3 0 180 ]
alter @vin[sin] = [ 0 $&ampsn $&fburst $&t0 0 ]
alter @vin1[sin] = [ 0 $&amps $&fburst $&t1 0 ]
alter @vin2[sin] = [ 0 $&ampn $&fburst $&t1 0 90 ]
alter @vin3[sin] = [ 0 $&amp $&fburst $&t2 0 90 ]
alter @vin4[sin] = [ 0 $&ampmn $&fburst $&t2 0 180 ]
alter @vin5[sin] = [ 0 $&ampm $&fburst $&t3 0 180 ]
let tq = t0 - 1m
let ts = t1 - 2/fburst
let tb = t2 - 2/fburst
let tm = t3 - 2/fburst
let tc = t3 + 5m
let tr0 = t4 - 1m
let tstep = 1/fburst/100
set tq = $&tq
set t0 = $&t0
set ts = $&ts
set t1 = $&t1
set tb = $&tb
set t2 = $&t2
set tm = $&tm
set t3 = $&t3
set tc = $&tc
set tr0 = $&tr0
set t4 = $&t4
set fb = $&fburst
set fs = $&fs
let ampr = ampm/amps
set ampr = $&ampr

* run the tones and the silence
echo "running the tones"
save outp outn outcm vddf#branch
tran $&tstep $&t4 0 $&tstep
let vd = v(outp) - v(outn)
let ocm = (v(outp) + v(outn))/2

* read the supply current and the OUTCM error at rest, over whole triangle periods
meas tran iq avg vddf#branch from=$tq to=$t0
let idd_na = -iq*1e9
echo "idd_na = $&idd_na"
meas tran refavg avg v(outcm) from=$tq to=$t0
meas tran ocmavg avg ocm from=$tq to=$t0
let outcm_err_mv = (refavg - ocmavg)*1000
echo "outcm_err_mv = $&outcm_err_mv"

* take each tone's fundamental over its last two periods
* A Fourier component rejects the comparators' kicks, which a peak reading would count.
let cosw = cos(2*pi*$fb*time)
let sinw = sin(2*pi*$fb*time)
let vdc = vd*cosw
let vds = vd*sinw
meas tran sc integ vdc from=$ts to=$t1
meas tran ss integ vds from=$ts to=$t1
meas tran bc integ vdc from=$tb to=$t2
meas tran bs integ vds from=$tb to=$t2
meas tran mc integ vdc from=$tm to=$t3
meas tran ms integ vds from=$tm to=$t3
let samp = sqrt(sc^2 + ss^2)*$fb
let bamp = sqrt(bc^2 + bs^2)*$fb
let mamp = sqrt(mc^2 + ms^2)*$fb
let fs_gain_err_db = 20*log10(bamp/$fs)
echo "fs_gain_err_db = $&fs_gain_err_db"

* compare the gain at full scale and at 300 mV with the gain at -20 dBFS
* Both levels come from the transient, so the AC linearisation of the comparators and of the pseudo-resistors does not enter.
let compression_db = 20*log10(10*samp/bamp)
let compression_300_db = 20*log10($ampr*samp/mamp)
echo "compression_db = $&compression_db"
echo "compression_300_db = $&compression_300_db"

* read OUTCM while the full-scale tone runs: its fundamental and its peak-to-peak with the kicks
meas tran refb avg v(outcm) from=$tb to=$t2
let occ = (v(outcm) - refb)*cosw
let ocs = (v(outcm) - refb)*sinw
meas tran oc integ occ from=$tb to=$t2
meas tran os integ ocs from=$tb to=$t2
let outcm_fc_mv = sqrt(oc^2 + os^2)*$fb*1000
meas tran omax max v(outcm) from=$tb to=$t2
meas tran omin min v(outcm) from=$tb to=$t2
let outcm_ripple_mv = (omax - omin)*1000
echo "outcm_fc_mv = $&outcm_fc_mv"
echo "outcm_ripple_mv = $&outcm_ripple_mv"

* read what is left 10 ms after the last tone, against that tone
* A 1 nV floor keeps a perfectly quiet output from printing minus infinity.
meas tran rmax max vd from=$tr0 to=$t4
meas tran rmin min vd from=$tr0 to=$t4
let ring_db = 20*log10(((rmax - rmin)/2 + 1n)/mamp)
echo "ring_db = $&ring_db"

* read the step response of the output common mode against its rest value
* The overshoot is the largest swing past the rest value after the first peak, and the ring is what is left 10 ms after the step.
meas tran cmhi max ocm from=$t3 to=$tc
meas tran cmlo min ocm from=$t3 to=$tc
let dhi = cmhi - ocmavg
let dlo = ocmavg - cmlo
if dlo > dhi
  let cm_step_mv = -dlo*1000
  meas tran tpk min_at ocm from=$t3 to=$tc
  meas tran cmback max ocm from=$&tpk to=$t4
  let back = cmback - ocmavg
else
  let cm_step_mv = dhi*1000
  meas tran tpk max_at ocm from=$t3 to=$tc
  meas tran cmback min ocm from=$&tpk to=$t4
  let back = ocmavg - cmback
end
let cm_overshoot_pct = 100*back/abs(cm_step_mv/1000)
if cm_overshoot_pct < 0
  let cm_overshoot_pct = 0
end
meas tran cmrmax max ocm from=$tr0 to=$t4
meas tran cmrmin min ocm from=$tr0 to=$t4
let cm_ring_db = 20*log10(((cmrmax - cmrmin)/2 + 1n)/abs(cm_step_mv/1000))
if abs(cm_step_mv) < 1
  echo "error: the common-mode step of $&cm_step_mv mV is too small to read"
  let cm_overshoot_pct = 1000
  let cm_ring_db = 1000
end
echo "cm_step_mv = $&cm_step_mv"
echo "cm_overshoot_pct = $&cm_overshoot_pct"
echo "cm_ring_db = $&cm_ring_db"
.endc
.end

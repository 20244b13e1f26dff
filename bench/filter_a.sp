Biquad range A: centre frequency, Q, gain, compression and ring
.include $ROOT/bench/host.spice

* supplies, the biquad on its own source
VDD vdd 0 {vdd}
VDDF vddf 0 {vdd}
XREF vdd iref host_iref
VRANGE range 0 0
VNOM nom 0 {iref}

* bias cell, unused legs parked on the supply
XBIAS vdd 0 iref range ifilt vdd icmp vdd vdd vdd vdd bias

* comparator as the load
* TRI sits 100 mV (the triangle peak) above TRIREF, so the comparator rests decided, as it does for most of each triangle period. Exactly balanced, its Miller-boosted input would load the AC run with a metastable operating point.
VHALF half 0 {vdd/2}
VTOP tri half 0.1
XCMP vdd 0 outp outn tri half icmp trimp trimn cmpout comparator

* MIM probe for the full-scale level
VCAP cprobe 0 dc 0 ac 1
XCAP cprobe 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* audio input, 10 kOhm a side about 0.9 V
* Each tone is a pair of sources, the second starting a whole number of periods later with the opposite sign, so the tone stops exactly. The first pair is full scale, the second 20 dB lower.
VIP sip sip1 dc 0.9 ac 0.5 sin(0.9 0 500 2m 0)
VIP1 sip1 sip2 dc 0 sin(0 0 500 22m 0)
VIP2 sip2 sip3 dc 0 sin(0 0 500 32m 0)
VIP3 sip3 0 dc 0 sin(0 0 500 52m 0)
VIN sin sin1 dc 0.9 ac 0.5 180 sin(0.9 0 500 2m 0)
VIN1 sin1 sin2 dc 0 sin(0 0 500 22m 0)
VIN2 sin2 sin3 dc 0 sin(0 0 500 32m 0)
VIN3 sin3 0 dc 0 sin(0 0 500 52m 0)
RIP sip inp 10k
RIN sin inn 10k

* device under test
XDUT vddf 0 inp inn outp outn ifilt outcm biquad

.control
* operating point
op
let out_cm = (v(outp) + v(outn))/2
echo "out_cm_v = $&out_cm"
let inom = v(nom)
set inom = $&inom

* centre frequency and -3 dB band
ac dec 200 50 20k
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
  let q = 0
end
let gain_db = 20*log10(gpk)
echo "fc_hz = $&fc"
echo "q = $&q"
echo "gain_db = $&gain_db"

* full scale follows the triangle, IREF T / 2C
* It is 50 mV a side at 5 nA and a nominal MIM, 206.05 fF for the 10 um probe.
let cmim = mag(i(vcap)[0])/(2*pi*frequency[0])
let fs = 0.1*($inom/5n)*(206.05f/cmim)
let fs_mv = fs*1000
echo "fs_mv = $&fs_mv"

* schedule the tones at fc, ten periods each
let fburst = fc
let t0 = 2m
let t1 = t0 + 10/fburst
let t2 = t1 + 10m
let t3 = t2 + 10/fburst
let amp = fs/gpk/2
let ampn = -amp
let amps = amp/10
let ampsn = -amps
alter @vip[sin] = [ 0.9 $&amp $&fburst $&t0 0 ]
alter @vip1[sin] = [ 0 $&ampn $&fburst $&t1 0 ]
alter @vip2[sin] = [ 0 $&amps $&fburst $&t2 0 ]
alter @vip3[sin] = [ 0 $&ampsn $&fburst $&t3 0 ]
alter @vin[sin] = [ 0.9 $&ampn $&fburst $&t0 0 ]
alter @vin1[sin] = [ 0 $&amp $&fburst $&t1 0 ]
alter @vin2[sin] = [ 0 $&ampsn $&fburst $&t2 0 ]
alter @vin3[sin] = [ 0 $&amps $&fburst $&t3 0 ]
let tq = t0 - 0.1m
let tb = t1 - 1/fburst
let tr0 = t2 - 1m
let ts = t3 - 1/fburst
let tstep = 1/fburst/200
set tq = $&tq
set tb = $&tb
set t1 = $&t1
set tr0 = $&tr0
set t2 = $&t2
set ts = $&ts
set t3 = $&t3
set fs = $&fs

* run the two tones with the silence between them
save outp outn vddf#branch
tran $&tstep $&t3 0 $&tstep
let vd = v(outp) - v(outn)

* biquad supply current before the first tone
meas tran iq avg vddf#branch from=0.2m to=$tq
let idd_na = -iq*1e9
echo "idd_na = $&idd_na"

* output amplitude over the last period of each tone
meas tran bmax max vd from=$tb to=$t1
meas tran bmin min vd from=$tb to=$t1
meas tran smax max vd from=$ts to=$t3
meas tran smin min vd from=$ts to=$t3
let bamp = (bmax - bmin)/2
let samp = (smax - smin)/2
let fs_gain_err_db = 20*log10(bamp/$fs)
echo "fs_gain_err_db = $&fs_gain_err_db"

* gain lost at full scale against the tone 20 dB lower
* Both levels come from the transient, so the AC linearisation of the comparator and of the pseudo-resistors does not enter.
let compression_db = 20*log10(10*samp/bamp)
echo "compression_db = $&compression_db"

* what is left 10 ms after the full-scale tone
meas tran rmax max vd from=$tr0 to=$t2
meas tran rmin min vd from=$tr0 to=$t2
let ring_db = 20*log10((rmax - rmin)/2/bamp)
echo "ring_db = $&ring_db"
.endc
.end

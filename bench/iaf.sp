Integrate-and-fire converter, gain, linearity and idle current
.include $ROOT/bench/host.spice

* range A at full scale, the other runs are set in the control section
.param period=250u duty=0.318 start=300u stop=5.3m rangev=0

* supply and reference
VDD vdd 0 {vdd}
VDDI vddi 0 {vdd}
XREF vdd iref host_iref
VRANGE range 0 {rangev}
VHALF half 0 {vdd/2}

* unused legs return to the bench supply
XBIAS vdd 0 iref range vdd vdd vdd vdd vdd vdd iiaf bias

* rectifier output through a kit buffer, low until start
VIN inx 0 pulse(0 {vdd} {start} 2n 2n {duty*period-2n} {period})
XBI inx 0 0 vdd vdd rect sky130_fd_sc_hd__buf_1

* device under test
* SPIKE drives the logic through an adc_bridge, which adds no load beyond the cell's own wire estimate.
XIAF vddi 0 rect iiaf spike iaf

* Gear integration, because trapezoidal ringing after each reset edge adds charge to the membrane.
* gmin is lowered because the default 1 pS across every junction leaks the membrane during a hold
* far more than a real junction does at 27 C, which alone moves the -20 dBFS gain by several percent.
.option method=gear gmin=1e-15

.control
save v(spike) v(rect) i(vddi) v(half)
let vsup = 0

* run full scale in range A, full scale in range B, then -20 dBFS in range A
* Counts cover 5 ms (A), 1.25 ms (B) and 10 ms (-20 dBFS) of input and are scaled to a 20 ms window.
* The -20 dBFS figure uses the gain between its first and last spike, so it carries no count quantisation.
foreach run 1 2 3
  if $run = 2
    let vrange = vsup
    alterparam period=62.5u
    alterparam stop=1.55m
    alterparam rangev=$&vrange
    reset
    let tstart = 300u
    let tstop = 1.55m
    let scale = 20m/1.25m
  end
  if $run = 3
    alterparam period=250u
    alterparam duty=0.0318
    alterparam stop=10.3m
    alterparam rangev=0
    reset
    let tstart = 300u
    let tstop = 10.3m
    let scale = 20m/10m
  end
  if $run = 1
    let tstart = 300u
    let tstop = 5.3m
    let scale = 20m/5m
  end
  tran 10n $&tstop 0 100n
  let vsup = v(half)[0]*2

  * count rising SPIKE edges after the input starts
  let n = length(time)
  let high = (v(spike) gt vsup/2)*(time gt tstart)
  let later = high[1,n-1]
  let earlier = high[0,n-2]
  let rises = later*(1 - earlier)
  let count = mean(rises)*length(rises)
  if count lt 3
    echo "error: only $&count spikes in run $run"
  end

  * gain from the input high time between the first and the last spike
  let inhigh = integ(v(rect))/vsup
  let inhigh1 = inhigh[1,n-1]
  let hlast = vecmax(rises*inhigh1)
  let hfirst = vecmin(rises*inhigh1 + (1 - rises)*1e3)
  let gain = (count - 1)/(hlast - hfirst)

  * reset time as the mean SPIKE width
  let spikehigh = integ(high)
  let width = spikehigh[n-1]/count*1e9

  * supply current, idle before start and mean while firing
  let t1 = tstart - 200u
  meas tran idle avg i(vddi) from=$&t1 to=$&tstart
  meas tran active avg i(vddi) from=$&tstart to=$&tstop
  let idlena = -idle*1e9
  let activena = -active*1e9
  let spikes = count*scale

  * print the figures of this run
  if $run = 1
    set gainfs = "$&gain"
    echo "spikes_fs_a = $&spikes"
    echo "gain_a = $&gain"
    echo "reset_ns = $&width"
    echo "idle_na = $&idlena"
    echo "idd_fs_a_na = $&activena"
  end
  if $run = 2
    echo "spikes_fs_b = $&spikes"
    echo "gain_b = $&gain"
    echo "reset_b_ns = $&width"
    echo "idle_b_na = $&idlena"
    echo "idd_fs_b_na = $&activena"
  end
  if $run = 3
    let equivalent = gain*0.0318*20m
    let ratio = $gainfs*0.318/(gain*0.0318)
    echo "spikes_m20_a = $&equivalent"
    echo "counted_m20_a = $&spikes"
    echo "ratio_m20_a = $&ratio"
  end
end
.endc
.end

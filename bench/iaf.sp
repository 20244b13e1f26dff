Integrate-and-fire converter, gain, linearity, reset width, current and solver cost
.include $ROOT/bench/host.spice

* operating point of the first run, the others are set in the control section
.param period=250u duty=0.318 start=300u rangev=0

* supply and reference
VDD vdd 0 {vdd}
VDDI vddi 0 {vdd}
XREF vdd iref host_iref
VRANGE range 0 {rangev}
VHALF half 0 {vdd/2}

* unused legs return to the bench supply
XBIAS vdd 0 iref range vdd vdd vdd vdd vdd vdd iiaf bias

* rectifier output through a kit buffer, low until start
* The XOR gives two pulses a triangle period, one on each slope, so IN carries two.
VIN inx 0 pulse(0 {vdd} {start} 2n 2n {duty*period/2-2n} {period/2})
XBI inx 0 0 vdd vdd rect sky130_fd_sc_hd__buf_1

* device under test
XIAF vddi 0 rect iiaf spike iaf

* SPIKE load, the clock pins of the window logic's Gray counter
XGRAY0 spike 0 vdd 0 0 vdd vdd gray0 sky130_fd_sc_hd__dfrtp_1
XGRAY1 spike 0 vdd 0 0 vdd vdd gray1 sky130_fd_sc_hd__dfrtp_1
XGRAY2 spike 0 vdd 0 0 vdd vdd gray2 sky130_fd_sc_hd__dfrtp_1

* These are the channel's solver settings, so the cost read here is the cost the channel pays.
.option method=gear reltol=1e-3

.control
save v(spike) v(rect) i(vddi) v(half)
alias Transient let
alias Rejected let
let tstart = 300u
let vsup = 0
let wmin_all = 1
let wmax_all = 0
let runts = 0
let runts_fine = 0
let gain_fs = 0
let n_fs = 0
let tp_fs = 0
let it_fs = 0
let rj_fs = 0
let tp_idle = 0
let it_idle = 0
let rj_idle = 0
let window_count = 0

* Runs, three for each range: full scale, idle (IN never rises) and -20 dBFS at the channel's
* maximum step, then full scale with a fine step for the reset width and the supply current,
* then full scale at reltol 1e-4 with half the maximum step. Range A is runs 1 to 5, range B 6 to 10.
foreach run 1 2 3 4 5 6 7 8 9 10

  * set the run
  let rb = 0
  if $run > 5
    let rb = 1
  end
  let kind = $run - 5*rb
  if rb = 0
    let per = 250u
    let tmax = 2u
    let tfs = 5.3m
    let tlo = 10.3m
    let tfine = tstart + 4*per
    let tmaxfine = 0.1u
    let twin = 2.3m
  else
    let per = 62.5u
    let tmax = 0.5u
    let tfs = 1.55m
    let tlo = 2.8m
    let tfine = tstart + 8*per
    let tmaxfine = 50n
    let twin = 0.8m
  end
  let vrange = vsup*rb
  let tstop = tfs
  let tm = tmax
  let dutyrun = 0.318
  let startrun = tstart
  if kind = 2
    let startrun = 1
  end
  if kind = 3
    let tstop = tlo
    let dutyrun = 0.0318
  end
  if kind = 4
    let tstop = tfine
    let tm = tmaxfine
  end
  if kind = 5
    let tstop = twin
    let tm = tmax/2
  end
  alterparam period=$&per
  alterparam duty=$&dutyrun
  alterparam start=$&startrun
  alterparam rangev=$&vrange
  reset
  if kind = 5
    option reltol=1e-4
  end

  * run and read the solver's own counters
  tran 0.5u $&tstop 0 $&tm
  option reltol=1e-3
  echo "*ng_script" > iaf_rusage.cmd
  rusage traniter tranpoints >> iaf_rusage.cmd
  source iaf_rusage.cmd
  let tp_run = timepoints
  let it_run = iterations
  echo "*ng_script" > iaf_rusage.cmd
  rusage rejected >> iaf_rusage.cmd
  source iaf_rusage.cmd
  let rj_run = timepoints
  let vsup = v(half)[0]*2

  * find the SPIKE pulses after start, with hysteresis, edges interpolated at half supply
  let thr = vsup/2
  let armed = 1
  let reached = 0
  let n = length(time)
  let count = 0
  let countwin = 0
  let tfirst = 0
  let tlast = 0
  let trise = -1
  let wsum = 0
  let wn = 0
  let wmin = 1
  let wmax = 0
  let runts_run = 0
  let k = 1
  while k < n
    let va = v(spike)[k-1]
    let vb = v(spike)[k]
    if vb lt vsup/4
      let armed = 1
    end
    if (va lt thr) and (vb ge thr) and (armed = 1)
      let armed = 0
      let reached = 0
      let trise = time[k-1] + (thr - va)*(time[k] - time[k-1])/(vb - va)
      if trise gt tstart
        let count = count + 1
        if count = 1
          let tfirst = trise
        end
        let tlast = trise
        if trise le twin
          let countwin = countwin + 1
        end
      end
    end
    if vb gt 3*vsup/4
      let reached = 1
    end
    if (va ge thr) and (vb lt thr) and (trise gt tstart)
      let tfall = time[k-1] + (va - thr)*(time[k] - time[k-1])/(va - vb)
      let width = tfall - trise
      let trise = -1
      if reached = 1
        let wsum = wsum + width
        let wn = wn + 1
        if width lt wmin
          let wmin = width
        end
        if width gt wmax
          let wmax = width
        end
      else
        let runts_run = runts_run + 1
      end
    end
    let k = k + 1
  end

  * gain from the input high time between the first and the last spike
  let gain = 0
  if count ge 3
    let inhigh = integ(v(rect))/vsup
    let ifirst = 0
    let ilast = 0
    let k = 1
    while k < n
      if (time[k-1] le tfirst) and (time[k] gt tfirst)
        let ifirst = inhigh[k-1] + (inhigh[k] - inhigh[k-1])*(tfirst - time[k-1])/(time[k] - time[k-1])
      end
      if (time[k-1] le tlast) and (time[k] gt tlast)
        let ilast = inhigh[k-1] + (inhigh[k] - inhigh[k-1])*(tlast - time[k-1])/(time[k] - time[k-1])
      end
      let k = k + 1
    end
    if ilast gt ifirst
      let gain = (count - 1)/(ilast - ifirst)
    end
  end
  let spikes = gain*dutyrun*20m
  let runts = runts + runts_run
  if kind = 4
    let runts_fine = runts_fine + runts_run
  end

  * record the run
  if kind = 1
    if gain = 0
      echo "error: too few spikes at full scale in run $run ($&count)"
      let gain = -1
      let spikes = -1
    end
    let gain_fs = gain
    let n_fs = count
    let tp_fs = tp_run
    let it_fs = it_run
    let rj_fs = rj_run
    let window_count = countwin
    if rb = 0
      echo "spikes_fs_a = $&spikes"
      echo "gain_a = $&gain"
    else
      echo "spikes_fs_b = $&spikes"
      echo "gain_b = $&gain"
    end
  end

  if kind = 2
    let t1 = tstart - 200u
    meas tran idle avg i(vddi) from=$&t1 to=$&tstop
    let idlena = -idle*1e9
    if count > 0
      echo "error: $&count spikes with IN held low in run $run"
      let idlena = -1
    end
    let tp_idle = tp_run
    let it_idle = it_run
    let rj_idle = rj_run
    let points_spike = -1
    let iters_spike = -1
    let rejected_spike = -1
    if n_fs ge 1
      let points_spike = (tp_fs - tp_idle)/n_fs
      let iters_spike = (it_fs - it_idle)/n_fs
      let rejected_spike = (rj_fs - rj_idle)/n_fs
    else
      echo "error: no spikes to share the solver cost in range $&rb"
    end
    if rb = 0
      echo "idle_na = $&idlena"
      echo "points_spike_a = $&points_spike"
      echo "iters_spike_a = $&iters_spike"
      echo "rejected_spike_a = $&rejected_spike"
    else
      echo "idle_b_na = $&idlena"
      echo "points_spike_b = $&points_spike"
      echo "iters_spike_b = $&iters_spike"
      echo "rejected_spike_b = $&rejected_spike"
    end
  end

  * The -20 dBFS run has the same IN edges a period as full scale and a tenth of the spikes,
  * so the difference of the two costs a unit of firing time is the spikes' own cost.
  if kind = 3
    let ratio = -1
    let ratiodb = -1
    if (gain gt 0) and (gain_fs gt 0)
      let ratio = 10*gain_fs/gain
      let ratiodb = 20*log10(ratio/10)
    else
      echo "error: too few spikes at -20 dBFS in run $run ($&count)"
    end
    let tlen = tfs - tstart
    let tlen3 = tstop - tstart
    let idle3 = tstop/tfs
    let rate_fs = n_fs/tlen
    let rate_lo = count/tlen3
    let points_only = -1
    let iters_only = -1
    if rate_fs gt 1.5*rate_lo
      let points_only = ((tp_fs - tp_idle)/tlen - (tp_run - tp_idle*idle3)/tlen3)/(rate_fs - rate_lo)
      let iters_only = ((it_fs - it_idle)/tlen - (it_run - it_idle*idle3)/tlen3)/(rate_fs - rate_lo)
    else
      echo "error: spike rates too close to separate the spike cost in range $&rb"
    end
    if rb = 0
      echo "spikes_m20_a = $&spikes"
      echo "counted_m20_a = $&count"
      echo "ratio_m20_a = $&ratio"
      echo "ratio_m20_a_db = $&ratiodb"
      echo "points_spike_only_a = $&points_only"
      echo "iters_spike_only_a = $&iters_only"
    else
      echo "spikes_m20_b = $&spikes"
      echo "counted_m20_b = $&count"
      echo "ratio_m20_b = $&ratio"
      echo "ratio_m20_b_db = $&ratiodb"
      echo "points_spike_only_b = $&points_only"
      echo "iters_spike_only_b = $&iters_only"
    end
  end

  * A step of 2 us can land inside a spike, so the widths and the supply current come from this run.
  if kind = 4
    meas tran active avg i(vddi) from=$&tstart to=$&tstop
    let activena = -active*1e9
    let wmean = -1
    if wn ge 1
      let wmean = wsum/wn*1e9
      if wmin lt wmin_all
        let wmin_all = wmin
      end
      if wmax gt wmax_all
        let wmax_all = wmax
      end
    else
      echo "error: no complete SPIKE pulse in run $run"
      let activena = -1
    end
    if rb = 0
      echo "reset_ns = $&wmean"
      echo "idd_fs_a_na = $&activena"
    else
      echo "reset_b_ns = $&wmean"
      echo "idd_fs_b_na = $&activena"
    end
  end

  if kind = 5
    let delta = abs(countwin - window_count)
    if (countwin lt 3) or (window_count lt 3)
      echo "error: too few spikes for the reltol comparison ($&countwin, $&window_count)"
      let delta = 1e3
    end
    if rb = 0
      echo "counted_window_a = $&window_count"
      echo "counted_window_a_fine = $&countwin"
      echo "reltol_delta_a = $&delta"
    else
      echo "counted_window_b = $&window_count"
      echo "counted_window_b_fine = $&countwin"
      echo "reltol_delta_b = $&delta"
    end
  end
end

* reset width over both ranges, and pulses that never reached three quarters of the supply,
* in all runs and in the runs with the fine step
let wminns = wmin_all*1e9
let wmaxns = wmax_all*1e9
if wmax_all = 0
  echo "error: no reset width measured"
  let wminns = -1
  let wmaxns = -1
end
echo "reset_min_ns = $&wminns"
echo "reset_max_ns = $&wmaxns"
echo "runt_pulses = $&runts"
echo "runt_pulses_fine = $&runts_fine"
unalias Transient
unalias Rejected
.endc
.end

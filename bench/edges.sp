Spike converter as the channel drives and loads it: one SPIKE edge for each firing
.include $ROOT/bench/host.spice

* The counter takes SPIKE as a clock, so each firing must reach it as one rising edge. IN comes
* from the rectifier's XOR, fed through kit buffers with the two decisions of a tone against the
* triangle, and SPIKE drives the Gray counter's three flop clock pins. The tone runs from start to
* tend; outside it both decisions are equal, so IN stays low, the last firing completes and the
* counts close on whole firings. The bench counts SPIKE's own edges: a flop wired to toggle on
* SPIKE changed state in ngspice with its clock held low (all its nodes in one 12 ns step, at tt,
* reltol 1e-5), so its state is not a count of the edges it took.
.param period=250u freq=477 amp=1 start=100u tend=3.1m rangev=0

* supply and reference
VDD vdd 0 {vdd}
XREF vdd iref host_iref
VRANGE range 0 {rangev}
VHALF half 0 {vdd/2}
XBIAS vdd 0 iref range vdd vdd vdd vdd vdd vdd iiaf bias

* decisions: the signal comparator's is the tone above the triangle, the square comparator's is
* zero above the triangle (full scale is a peak of half the triangle's peak-to-peak, here 1)
VTRI tri 0 pulse(-1 1 0 {period/2-1n} {period/2-1n} 2n {period})
BSIG sig 0 V = {amp}*sin(2*pi*{freq}*(time-{start}))*u(time-{start})*u({tend}-time)
BCMP cmpx 0 V = {vdd}*(0.5 + 0.5*tanh((v(sig) - v(tri))/0.1m))
BSQT sqtx 0 V = {vdd}*(0.5 + 0.5*tanh(-v(tri)/0.1m))
XBC cmpx 0 0 vdd vdd cmp sky130_fd_sc_hd__buf_1
XBS sqtx 0 0 vdd vdd sqt sky130_fd_sc_hd__buf_1
XX vdd 0 cmp sqt rect xor2
CWR rect 0 3f

* device under test
XIAF vdd 0 rect iiaf spike iaf

* the Gray counter's clock pins, cleared until 20 us
VRST rst_n 0 pulse(0 {vdd} 20u 1n 1n 1 2)
XGRAY0 spike 0 rst_n 0 0 vdd vdd gray0 sky130_fd_sc_hd__dfrtp_1
XGRAY1 spike 0 rst_n 0 0 vdd vdd gray1 sky130_fd_sc_hd__dfrtp_1
XGRAY2 spike 0 rst_n 0 0 vdd vdd gray2 sky130_fd_sc_hd__dfrtp_1

.option method=gear reltol=1e-5

.control
save v(spike) v(half)
let extra_all = 0
let short_all = 0

* Runs: range A at full scale and at -20 dBFS with gear at reltol 1e-5 and a 0.2 us maximum step,
* range A at full scale with gear at reltol 1e-6 and a 0.05 us step, then with trap at reltol 1e-5,
* and range B at full scale with gear at reltol 1e-5 and a 0.05 us step.
foreach run 1 2 3 4 5

  * set the run
  let per = 250u
  let fr = 477
  let am = 1
  let rv = 0
  let te = 3.1m
  let tm = 0.2u
  let rt = 1e-5
  if $run = 2
    let am = 0.1
    let te = 10.1m
  end
  if $run = 3
    let te = 1.1m
    let tm = 0.05u
    let rt = 1e-6
  end
  if $run = 5
    let per = 62.5u
    let fr = 1908
    let rv = v(half)[0]*2
    let te = 1.1m
    let tm = 0.05u
  end
  let tstop = te + 20u
  alterparam period=$&per
  alterparam freq=$&fr
  alterparam amp=$&am
  alterparam tend=$&te
  alterparam rangev=$&rv
  * reset reloads the netlist's options, so the run's own method and tolerance come after it
  reset
  option reltol=$&rt
  if $run = 4
    option method=trap
  end
  tran 0.5u $&tstop 0 $&tm
  option method=gear
  option reltol=1e-5
  let vsup = v(half)[0]*2
  let thr = vsup/2

  * SPIKE's rising edges after reset, and each pulse's width between its crossings of half the
  * supply, interpolated: a pulse of at least 20 ns is a firing, a shorter one an extra edge
  let sp = v(spike)
  let tt = time
  let n = length(tt)
  let edges = 0
  let firings = 0
  let short = 0
  let trise = -1
  let k = 1
  while k < n
    if tt[k] gt 20u
      let va = sp[k-1]
      let vb = sp[k]
      if (va lt thr) and (vb ge thr)
        let edges = edges + 1
        let trise = tt[k-1] + (thr - va)*(tt[k] - tt[k-1])/(vb - va)
      end
      if (va ge thr) and (vb lt thr) and (trise ge 0)
        let tfall = tt[k-1] + (va - thr)*(tt[k] - tt[k-1])/(va - vb)
        if tfall - trise ge 20n
          let firings = firings + 1
        else
          let short = short + 1
        end
        let trise = -1
      end
    end
    let k = k + 1
  end

  * each firing must give exactly one SPIKE edge
  let extra = edges - firings
  if trise ge 0
    echo "error: SPIKE still high at the end of run $run"
    let extra = 1e3
  end
  if firings lt 5
    echo "error: only $&firings firings in run $run"
    let extra = 1e3
  end
  echo "firings_$run = $&firings"
  echo "edges_$run = $&edges"
  echo "short_pulses_$run = $&short"
  echo "extra_edges_$run = $&extra"
  if extra gt extra_all
    let extra_all = extra
  end
  let short_all = short_all + short
end

echo "extra_edges = $&extra_all"
echo "short_pulses = $&short_all"
.endc
.end

Bias legs against nominal
.include $ROOT/bench/host.spice

* supplies and reference
* The host's output device and the cell share VDD, so its current is the cell's draw with IREF. The legs return to a second source at the same voltage.
VDD vdd 0 {vdd}
VLEG vleg 0 {vdd}
XREF vdd iref host_iref
VRANGE range 0 0
VNOM nom 0 {iref}
VCHK chk 0 0
XDUT vdd 0 iref range l1 l2 l3 l4 l5 l6 l7 bias

* legs, one PMOS diode drop below the supply
* I_SQ carries a third of a unit, I_DUTY and I_DELAY a quarter, the others one unit.
VL1 vleg l1 0.6
VL2 vleg l2 0.6
VL3 vleg l3 0.6
VL4 vleg l4 0.6
VL5 vleg l5 0.6
VL6 vleg l6 0.6
VL7 vleg l7 0.6

.control
* count the operating points, so a stale result is caught
set mark = 0
set failed = 0
op
let vs = v(vdd)
set vhigh = $&vs

* sweep every leg's drain over the consumers' diode drops, range A then range B
foreach range 0 1
  if $range = 1
    alter vrange dc = $vhigh
  end
  set worst = 0
  foreach drop 0.4 0.5 0.6 0.7 0.8
    foreach leg 1 2 3 4 5 6 7
      alter vl$leg dc = $drop
    end
    let mark = $mark + 1
    set mark = $&mark
    alter vchk dc = $mark
    op
    if abs(v(chk) - $mark) > 0.01
      set failed = 1
    end
    let nominal = v(nom)/4
    if $range = 1
      let nominal = v(nom)
    end
    foreach leg 1 2 3 4 5 6 7
      let share = 1
      if $leg = 4
        let share = 1/3
      end
      if $leg = 5 or $leg = 6
        let share = 1/4
      end
      let err = abs(i(vl$leg)/(share*nominal) - 1)*100
      if err > $worst
        set worst = $&err
      end
    end
  end
  let idd = -i(vdd)*1e9
  set idd = $&idd
  if $failed = 1
    echo "error: an operating point did not converge"
    set worst = 1000
    set idd = 1000
  end

* print the figures of this range
  if $range = 0
    echo "leg_err_a_pct = $worst"
    echo "idd_a_na = $idd"
  else
    echo "leg_err_b_pct = $worst"
    echo "idd_b_na = $idd"
  end
end
.endc
.end

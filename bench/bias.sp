Bias legs against nominal
.include $ROOT/bench/host.spice

* supply and reference
VDD vdd 0 {vdd}
XREF vdd iref host_iref
VRANGE range 0 0
VNOM nom 0 {iref}
XDUT vdd 0 iref range l1 l2 l3 l4 l5 l6 l7 bias

* legs held at a typical PMOS diode voltage
VL1 vdd l1 0.5
VL2 vdd l2 0.5
VL3 vdd l3 0.5
VL4 vdd l4 0.5
VL5 vdd l5 0.5
VL6 vdd l6 0.5
VL7 vdd l7 0.5

.control
op
let nom_a = v(nom)/4
let worst_a = 0
foreach leg 1 2 3 4 5 6 7
  let err = abs(i(vl$leg)/nom_a - 1)*100
  if err > worst_a
    let worst_a = err
  end
end
echo "leg_err_a_pct = $&worst_a"
let vsup = v(vdd)
alter vrange dc = $&vsup
op
let nom_b = v(nom)
let worst_b = 0
foreach leg 1 2 3 4 5 6 7
  let err = abs(i(vl$leg)/nom_b - 1)*100
  if err > worst_b
    let worst_b = err
  end
end
echo "leg_err_b_pct = $&worst_b"
print i(vl1) i(vl7)
.endc
.end

res_match: res_pair_ptap as the preamplifier's loads, 50 uA through each resistor from the supply

vsup vdd 0 {vdd}
rsup vdd top 50

* Each resistor's current is read, so an open resistor divides by zero and voids the run.
vmeas_a top a1 0
vmeas_b top b1 0
xdut a1 a2 b1 b2 0 res_pair_ptap

* the pair's drain currents
ia a2 0 50u
ib b2 0 50u

.control
op
let resistance_a = (v(a1) - v(a2)) / i(vmeas_a)
let resistance_b = (v(b1) - v(b2)) / i(vmeas_b)
let value_ohm = (resistance_a + resistance_b) / 2
let mismatch_pct = 100 * (resistance_a - resistance_b) / value_ohm
echo "value_ohm = $&value_ohm"
echo "mismatch_pct = $&mismatch_pct"
.endc

.end

tg_ron_unit: tg_switch on-resistance over the level from 0 to VDD, 1 mV across

vsup vdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0

* level and the 1 mV split about it
vlevel level 0 0
va a_src level 0.5m
vb level b_src 0.5m
ra a_src a 50
rb b_src b_meas 50
vmeas b b_meas 0

xdut a b en enb vdd 0 tg_switch

.control
* The level runs to the supply of the corner in 100 steps, at most 13.2 mV each.
op
let top = v(vdd)
let step = top / 100
dc vlevel 0 $&top $&step
let ron = (v(a) - v(b)) / i(vmeas)
meas dc ron_ohm max ron
meas dc level_v max_at ron
* meas gives 0 for an empty window and nothing on a failure, so both figures are used in a
* division, which errors on a zero or a missing vector and voids the run.
let guard = level_v / ron_ohm
.endc

.end

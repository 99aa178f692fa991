tg_leak: tg_switch off current with 1.1 V across, both polarities

vsup vdd 0 {vdd}
ven en 0 0
venb enb 0 {vdd}

* A high in the first gate, B high in the second
vhigh high 0 1.1
rhigh1 high a1_meas 50
va1 a1_meas a1 0
rlow1 b1_meas 0 50
vb1 b1 b1_meas 0
rlow2 a2_meas 0 50
va2 a2 a2_meas 0
rhigh2 high b2_meas 50
vb2 b2_meas b2 0

xforward a1 b1 en enb vdd 0 tg_switch
xreverse a2 b2 en enb vdd 0 tg_switch

.control
op
* Each terminal is read, because its junctions add to the channel current on one side only.
let terminals = vector(4)
let terminals[0] = abs(i(va1))
let terminals[1] = abs(i(vb1))
let terminals[2] = abs(i(va2))
let terminals[3] = abs(i(vb2))
let leak_na = 1e9 * vecmax(terminals)
echo "leak_na = $&leak_na"
.endc

.end

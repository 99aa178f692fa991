* device_voltage stand-in: resistors in place of the transistors of pair.spice, so no kit models are needed
vsup vdd 0 1.2
vctl ctl 0 pulse(0 -0.5 1n 0.1n 0.1n 2n 10n)
vbias bias 0 0.3
xdut vdd 0 ctl bias dut

* mid sits at 3/4 of vdd, 0.9 V
.subckt dut vdd vss a b
r1 vdd mid 1k
r2 mid vss 3k
.ends

.control
tran 0.1n 6n
write binary.raw
set filetype=ascii
write ascii.raw
let gate_drain = abs(v(ctl) - v(xdut.mid))
print vecmax(gate_drain)
.endc
.end

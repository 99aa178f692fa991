* device_voltage test deck without a DUT
vsup vdd 0 1.2
xload vdd 0 ctl bias dut
.subckt holder a b c d
xdut a b c d dut
.ends
.end

* device_voltage test deck whose DUT is not in the cells
vsup vdd 0 1.2
xdut vdd 0 ctl bias cdac
.end

* device_voltage test deck: the DUT's ports a and b on ctl and bias
vsup vdd 0 1.2
vctl ctl 0 0
vbias bias 0 0

XDUT vdd 0 ctl
+ bias dut

.control
tran 10p 1n
write run.raw
.endc
.end

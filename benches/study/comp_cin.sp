comp_cin: capacitance that each comparator input adds to its top plate, differential drive, CLK_COMP low

* The inputs swing by +v/2 and -v/2 about 0.6 V, as the two top plates do during a conversion. The
* current into INP over j omega v/2 is the capacitance that loads the P top plate. 10 MHz lies far
* below the preamplifier's pole, so the Miller part of the gate-drain capacitance is at full gain.
vsup vdd 0 {vdd}
ibias vdd bias_src 10u
rbias bias_src ibias 50

vclk clk_src 0 0
rclk clk_src clk 50

vcm cm 0 0.6
vdif dif 0 dc 0 ac 1
ep inp_src cm dif 0 0.5
en inn_src cm dif 0 -0.5
rp inp_src inp_meas 50
rn inn_src inn 50
vmeas inp_meas inp 0

xdut vdd 0 ibias inp inn clk comp compb comparator

.control
ac lin 1 10meg 10meg
let cin = imag(i(vmeas)) / (2 * pi * 10e6 * real(v(inp) - v(cm)))
let cin_ff = 1e15 * cin
echo "cin_fF = $&cin_ff"
.endc

.end

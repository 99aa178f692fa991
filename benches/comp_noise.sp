comp_noise: comparator input-referred noise of the preamplifier, CLK_COMP low, 0.6 V common mode

vsup vdd 0 {vdd}
ibias vdd bias_src 10u
rbias bias_src ibias 50

* clock held low, latch in reset
vclk clk_src 0 0
rclk clk_src clk 50

* inputs split about the common mode
vcm cm 0 0.6
vdif dif 0 dc 0 ac 1
ep inp_src cm dif 0 0.5
en inn_src cm dif 0 -0.5
rp inp_src inp 50
rn inn_src inn 50

xdut vdd 0 ibias inp inn clk comp compb comparator

.control
* differential gain
ac lin 1 100 100
let gain = mag(v(xdut.dp) - v(xdut.dn))
set gain_dc = $&gain

* output noise over the band
noise v(xdut.dp, xdut.dn) vdif dec 20 100 100g
* A missing gain errors in the substitution and a zero gain in the division, so either voids the run.
let noise_uv = 1e6 * onoise_total / $gain_dc
echo "gain_dc = $gain_dc"
echo "noise_uV = $&noise_uv"
.endc

.end

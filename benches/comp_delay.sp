comp_delay: comparator decision time at 0.6 mV from capacitor-array top plates, 130 MHz clock

* full scale and half of the 0.6 mV input on each side
.param period = 7.69n
.param edge = 100p
.param full = {vdd / 2}
.param small = 0.3m

vsup vdd 0 {vdd}
ibias vdd bias_src 10u
rbias bias_src ibias 50

* clock, high in the second half of each cycle
vclk clk_src 0 pulse(0 {vdd} {period / 2} {edge} {edge} {period / 2 - edge} {period})
rclk clk_src clk 50

* top plates
* Each top plate floats on its 2.2 pF, so the latch's kickback stays on it as in the DAC. The hold
* resistors set only the DC point. They are 1 GOhm, because the pair's gate current would pull the
* plates about 150 mV low through 1 TOhm, and their 2.2 ms time constant still holds the charge.
vcm cm 0 0.6
cp_array botp topp 2.2p
cn_array botn topn 2.2p
rp_hold topp cm 1G
rn_hold topn cm 1G
rp topp inp 50
rn topn inn 50

* bottom plates, one step at the start of each cycle
* cycles: full scale positive, -0.6 mV, full scale negative, +0.6 mV
vbotp botp 0 pwl(0 0
+ {edge} {full}
+ {period} {full} {period + edge} {-small}
+ {2 * period} {-small} {2 * period + edge} {-full}
+ {3 * period} {-full} {3 * period + edge} {small})
vbotn botn 0 pwl(0 0
+ {edge} {-full}
+ {period} {-full} {period + edge} {small}
+ {2 * period} {small} {2 * period + edge} {full}
+ {3 * period} {full} {3 * period + edge} {-small})

xdut vdd 0 ibias inp inn clk comp compb comparator

* SAR logic inputs, sized as the library's inv_1
xcomp_n comp_load comp 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
xcomp_p comp_load comp vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
xcompb_n compb_load compb 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
xcompb_p compb_load compb vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1

.control
* four cycles and the last reset edge
* The step is capped at 10 ps, because at ss_cold the clock edge and the input step that start a cycle
* together can stall the default step control.
tran 2p 31n 0 10p
let half = v(vdd)[0] / 2

* -0.6 mV in the second cycle, COMP falls
meas tran clock_minus when v(clk)=$&half rise=2
meas tran reset_minus when v(clk)=$&half fall=2
meas tran comp_minus when v(comp)=$&half fall=last from=$&clock_minus to=$&reset_minus
meas tran comp_end_minus find v(comp) at=$&reset_minus
meas tran compb_end_minus find v(compb) at=$&reset_minus

* +0.6 mV in the fourth cycle, COMP rises
meas tran clock_plus when v(clk)=$&half rise=4
meas tran reset_plus when v(clk)=$&half fall=4
meas tran comp_plus when v(comp)=$&half rise=last from=$&clock_plus to=$&reset_plus
meas tran comp_end_plus find v(comp) at=$&reset_plus
meas tran compb_end_plus find v(compb) at=$&reset_plus

* A wrong decision leaves no crossing of COMP while the clock is high, so its measure fails and
* the lines below error, which voids the run. The last crossing is timed, so a glitch that crosses
* early and returns gives no time of its own, and both outputs must hold the decision when the
* clock falls, or the division by zero voids the run.
let right_minus = (comp_end_minus lt half) * (compb_end_minus gt half)
let right_plus = (comp_end_plus gt half) * (compb_end_plus lt half)
let delay_minus = 1e9 * (comp_minus - clock_minus) / right_minus
let delay_plus = 1e9 * (comp_plus - clock_plus) / right_plus
let tdec = (delay_minus + delay_plus + abs(delay_minus - delay_plus)) / 2
echo "tdec_minus_ns = $&delay_minus"
echo "tdec_plus_ns = $&delay_plus"
echo "tdec_ns = $&tdec"
.endc

.end

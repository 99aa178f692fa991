comp_offset: comparator input offset of one mismatch sample, by bisection on a static input

* The differential input vos is split about 0.6 V. Each trial starts from the operating point with the
* clock low, so no earlier decision is left in the latch, and reads the decision 2.9 ns after the clock
* rises, before it falls. COMP is high when INP - INN is above the offset.
.param vos = 0
.param edge = 100p
.param high = 3.85n

vsup vdd 0 {vdd}
ibias vdd bias_src 10u
rbias bias_src ibias 50

vclk clk_src 0 pulse(0 {vdd} 100p {edge} {edge} {high - edge} 10n)
rclk clk_src clk 50

vcm cm 0 0.6
vinp inp_src cm {vos / 2}
vinn cm inn_src {vos / 2}
rp inp_src inp 50
rn inn_src inn 50

xdut vdd 0 ibias inp inn clk comp compb comparator

* SAR logic inputs, sized as the library's inv_1
xcomp_n comp_load comp 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
xcomp_p comp_load comp vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
xcompb_n compb_load compb 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
xcompb_p compb_load compb vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1

.control
* Each tran makes a new plot, so the search keeps its state in variables (set), not vectors.
* The bracket is in volts: 40 mV / 2^10 leaves 39 uV between the ends, and the midpoint is
* reported, so the figure is within 20 uV of the threshold.
set low = -20m
set upper = 20m
set steps = 10

* The bracket must hold the threshold: COMP low at its lower end and high at its upper end, each
* output at a rail. Anything else divides by zero and voids the run.
alterparam vos = $low
reset
tran 20p 3n 0 50p
meas tran comp_end find v(comp) at=3n
meas tran compb_end find v(compb) at=3n
let half = v(vdd)[0] / 2
let below = 1 / ((comp_end lt half) * (compb_end gt half))

alterparam vos = $upper
reset
tran 20p 3n 0 50p
meas tran comp_end find v(comp) at=3n
meas tran compb_end find v(compb) at=3n
let half = v(vdd)[0] / 2
let above = 1 / ((comp_end gt half) * (compb_end lt half))

set count = 0
repeat $steps
  let middle = ($low + $upper) / 2
  set middle = "$&middle"
  alterparam vos = $middle
  reset
  tran 20p 3n 0 50p
  meas tran comp_end find v(comp) at=3n
  meas tran compb_end find v(compb) at=3n
  let half = v(vdd)[0] / 2
  let decided = 1 / ((comp_end gt half) * (compb_end lt half) + (comp_end lt half) * (compb_end gt half))
  if comp_end gt half
    set upper = $middle
  else
    set low = $middle
  end
  let count = $count + 1
  set count = "$&count"
end

let offset = 1e3 * ($low + $upper) / 2
let width = 1e6 * ($upper - $low)
echo "halvings = $count"
echo "bracket_uV = $&width"
echo "offset_mV = $&offset"
.endc

.end

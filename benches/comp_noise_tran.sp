comp_noise_tran: comparator decisions on static inputs with transient noise sized from .noise

* First the .noise run of comp_noise gives the input-referred noise: the output noise density
* integrated from 100 Hz to 100 GHz, over the DC gain. Then a Gaussian source of that rms sits in
* series with the differential input, with a new value for each decision, and the comparator decides
* each of three static inputs (minus one .noise sigma, zero, plus one sigma) 200 times. The post script
* (rusca.bench.probit) fits the decision sigma to the fractions of ones and prints it over the .noise
* figure. A transient run has no device noise, so the source is the only noise: the figure checks that
* the source, as the SNDR bench will use it, gives the decision sigma that .noise predicts.
*
* The source is trrandom, not trnoise. ngspice 45 seeds trnoise from neither rndseed, setseed nor
* .option seed, so two runs of one deck draw different values, while trrandom repeats under a fixed
* seed. trrandom also holds each value for a whole cycle, so no decision sees an interpolation
* between two values.
*
* The three inputs take turns, cycle by cycle, and the input and the noise change 200 ps after the
* clock falls, so that the preamplifier settles while the latch resets. The clock runs at 200 MHz, high
* for 3 ns and low for 2 ns: a decision near the threshold has nearly the SAR's 3.85 ns to resolve, and
* the run is two thirds as long as at the SAR's 130 MHz.
.param period = 5n
.param high = 3n
.param edge = 100p
.param change = {high + 200p}
.param step = 0
.param na = 0
.param clk_on = 0

vsup vdd 0 {vdd}
ibias vdd bias_src 10u
rbias bias_src ibias 50

* clock, high for the first 3 ns of each cycle from the second on; held low for .noise
vclk clk_src 0 pulse(0 {vdd * clk_on} {period} {edge} {edge} {high - edge} {period})
rclk clk_src clk 50

* The input for the clock edge at k x period holds from 1.8 ns before it to 3.2 ns after it,
* and is -step, 0 and +step for k - 1 = 0, 1 and 2 modulo 3.
vcm cm 0 0.6
vdif dif mid1 dc 0 ac 1
vbase mid1 mid2 dc {-step}
vfirst mid2 mid3 pulse(0 {step} {change + period} 10p 10p {2 * period - 10p} {3 * period})
vsecond mid3 mid4 pulse(0 {step} {change + 2 * period} 10p 10p {period - 10p} {3 * period})
vnoise mid4 0 trrandom(2 {period} {change} {na} 0)
ep inp_src cm dif 0 0.5
en inn_src cm dif 0 -0.5
rp inp_src inp 50
rn inn_src inn 50

xdut vdd 0 ibias inp inn clk comp compb comparator

* SAR logic inputs, sized as the library's inv_1
xcomp_n comp_load comp 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
xcomp_p comp_load comp vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
xcompb_n compb_load compb 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
xcompb_p compb_load compb vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1

.control
* the .noise figure, as comp_noise computes it
ac lin 1 100 100
let gain = mag(v(xdut.dp) - v(xdut.dn))
set gain_dc = $&gain
noise v(xdut.dp, xdut.dn) vdif dec 20 100 100g
* The white input-referred density at 100 MHz (index 120 of 20 points a decade from 100 Hz), above
* the flicker corner and below the preamplifier's pole, gives the noise bandwidth for the datasheet.
setplot noise1
let at = frequency[120]
let check_frequency = 1 / (abs(at / 100e6 - 1) lt 1e-6)
let white = inoise_spectrum[120]
set white = "$&white"
setplot noise2
let noise_uv = 1e6 * onoise_total / $gain_dc
let bandwidth = (1e-6 * noise_uv / $white)^2 / 1e6
set sigma = "$&noise_uv"
echo "gain_dc = $gain_dc"
echo "noise_uV = $&noise_uv"
echo "white_nV = $white"
echo "bandwidth_MHz = $&bandwidth"

* the noise source's sigma and the input step are both the .noise figure
let amplitude = 1e-6 * $sigma
set amplitude = "$&amplitude"
alterparam na = $amplitude
alterparam step = $amplitude
alterparam clk_on = 1
reset

* 601 clock edges; the decision of the first, from the operating point, is left out, which leaves
* 200 at each input. A decision is read 150 ps before the clock falls, from the outputs put on a
* 50 ps grid. The period, 5 ns, and the high phase, 3 ns, are written out below.
set count = 200
set edges = 601
let stop = 5e-9 * ($edges + 1)
set stop = "$&stop"
echo "probit inputs 3 decisions $count sigma_uV $sigma"
tran 50p $stop
linearize v(comp) v(compb) v(vdd)
let half = v(vdd)[0] / 2
let k = 2
while k le $edges
  let turn = (k - 1) - 3 * floor((k - 1) / 3) - 1
  let index = floor((5e-9 * k + 3e-9 - 150e-12) / 50e-12 + 0.5)
  let comp_k = v(comp)[index]
  let compb_k = v(compb)[index]
  let one = (comp_k gt half) * (compb_k lt half)
  let zero = (comp_k lt half) * (compb_k gt half)
  echo "decision $&turn $&one $&zero"
  let k = k + 1
end
.endc

.end

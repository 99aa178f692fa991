hold: drift of the SAR core's differential top-plate voltage over the ten trials of a full-scale conversion

* The input is at positive (pos = 1) or negative (pos = 0) full scale, and the bottom plates start from
* the levels that the opposite full scale's conversion left. SAMPLE rises at 3 ns for 15.38 ns and
* SAMPLE_TOP falls 0.3 ns before it. D takes the first trial's pattern (D9 alone) in the window's
* second cycle, while the drivers are off, runs through the ten trials of the input's code (1023 or
* 0), one every 7.69 ns from t3, and returns to the first trial's pattern for an eleventh cycle.
* CLK_COMP is high in the second half of every trial and of the return, as in a conversion. Both reads
* are taken one edge before CLK_COMP rises, in the first trial and in the return, while the comparator
* is in reset. The latch's kick while the clock is high is therefore not read, and only what it leaves
* on the top plates counts.
.param pos = 1
.param high = {vdd}
.param edge = 100p
.param start = 3n
.param window = 15.38n
.param early = 0.3n
.param cycle = 7.69n
.param t3 = {start + window}

* Resistance of each drawn feed from the core's pin to all its devices tied together, at the kit's high
* wiring corner: the joined column of `python -m rusca.feeds --corner high` (Core assembly, the feeds).
* The core is extracted with capacitance only, so the benches add them to the sources' own resistors.
.param rfeed_vinp = 13.44
.param rfeed_vinn = 14.21
.param rfeed_vcm = 30.87
.param rfeed_vrefp = 6.55
.param rfeed_vrefn = 10.51

vsup vdd 0 {vdd}
vrefp vrefp_src 0 {vdd}
vrefn vrefn_src 0 0
vcm vcm_src 0 0.6
rrefp vrefp_src vrefp {10 + rfeed_vrefp}
rrefn vrefn_src vrefn {10 + rfeed_vrefn}
rcm vcm_src vcm {10 + rfeed_vcm}

vinp inp_src 0 {vdd * pos}
vinn inn_src 0 {vdd * (1 - pos)}
rinp inp_src inp {50 + rfeed_vinp}
rinn inn_src inn {50 + rfeed_vinn}

* comparator bias into its tail mirror
ibias vdd bias_src 10u
rbias bias_src ibias 50

vsample sample 0 pulse(0 {vdd} {start} {edge} {edge} {window - edge} 1)
vsample_top sample_top 0 pulse(0 {vdd} {start} {edge} {edge} {window - edge - early} 1)

* low while sampling, then high in the second half of each trial and of the return
vclk clk_comp 0 pulse(0 {vdd} {t3 + cycle / 2} {edge} {edge} {cycle / 2 - edge} {cycle})

* a bit is low from the window's second cycle to its own trial, high in it, and then keeps the code's level
vd9 d9 0 pwl(0 {high * (1 - pos)} {start + cycle} {high * (1 - pos)} {start + cycle + edge} {high} {t3 + cycle} {high} {t3 + cycle + edge} {high * pos} {t3 + 10 * cycle} {high * pos} {t3 + 10 * cycle + edge} {high})
vd8 d8 0 pwl(0 {high * (1 - pos)} {start + cycle} {high * (1 - pos)} {start + cycle + edge} 0 {t3 + 1 * cycle} 0 {t3 + 1 * cycle + edge} {high} {t3 + 2 * cycle} {high} {t3 + 2 * cycle + edge} {high * pos} {t3 + 10 * cycle} {high * pos} {t3 + 10 * cycle + edge} 0)
vd7 d7 0 pwl(0 {high * (1 - pos)} {start + cycle} {high * (1 - pos)} {start + cycle + edge} 0 {t3 + 2 * cycle} 0 {t3 + 2 * cycle + edge} {high} {t3 + 3 * cycle} {high} {t3 + 3 * cycle + edge} {high * pos} {t3 + 10 * cycle} {high * pos} {t3 + 10 * cycle + edge} 0)
vd6 d6 0 pwl(0 {high * (1 - pos)} {start + cycle} {high * (1 - pos)} {start + cycle + edge} 0 {t3 + 3 * cycle} 0 {t3 + 3 * cycle + edge} {high} {t3 + 4 * cycle} {high} {t3 + 4 * cycle + edge} {high * pos} {t3 + 10 * cycle} {high * pos} {t3 + 10 * cycle + edge} 0)
vd5 d5 0 pwl(0 {high * (1 - pos)} {start + cycle} {high * (1 - pos)} {start + cycle + edge} 0 {t3 + 4 * cycle} 0 {t3 + 4 * cycle + edge} {high} {t3 + 5 * cycle} {high} {t3 + 5 * cycle + edge} {high * pos} {t3 + 10 * cycle} {high * pos} {t3 + 10 * cycle + edge} 0)
vd4 d4 0 pwl(0 {high * (1 - pos)} {start + cycle} {high * (1 - pos)} {start + cycle + edge} 0 {t3 + 5 * cycle} 0 {t3 + 5 * cycle + edge} {high} {t3 + 6 * cycle} {high} {t3 + 6 * cycle + edge} {high * pos} {t3 + 10 * cycle} {high * pos} {t3 + 10 * cycle + edge} 0)
vd3 d3 0 pwl(0 {high * (1 - pos)} {start + cycle} {high * (1 - pos)} {start + cycle + edge} 0 {t3 + 6 * cycle} 0 {t3 + 6 * cycle + edge} {high} {t3 + 7 * cycle} {high} {t3 + 7 * cycle + edge} {high * pos} {t3 + 10 * cycle} {high * pos} {t3 + 10 * cycle + edge} 0)
vd2 d2 0 pwl(0 {high * (1 - pos)} {start + cycle} {high * (1 - pos)} {start + cycle + edge} 0 {t3 + 7 * cycle} 0 {t3 + 7 * cycle + edge} {high} {t3 + 8 * cycle} {high} {t3 + 8 * cycle + edge} {high * pos} {t3 + 10 * cycle} {high * pos} {t3 + 10 * cycle + edge} 0)
vd1 d1 0 pwl(0 {high * (1 - pos)} {start + cycle} {high * (1 - pos)} {start + cycle + edge} 0 {t3 + 8 * cycle} 0 {t3 + 8 * cycle + edge} {high} {t3 + 9 * cycle} {high} {t3 + 9 * cycle + edge} {high * pos} {t3 + 10 * cycle} {high * pos} {t3 + 10 * cycle + edge} 0)
vd0 d0 0 pwl(0 {high * (1 - pos)} {start + cycle} {high * (1 - pos)} {start + cycle + edge} 0 {t3 + 9 * cycle} 0 {t3 + 9 * cycle + edge} {high} {t3 + 10 * cycle} {high} {t3 + 10 * cycle + edge} 0)

* the top plates float until SAMPLE_TOP rises; they start at VCM, where the last conversion left them
.ic v(xdut.topp)=0.6 v(xdut.topn)=0.6

xdut vdd 0 vrefp vrefn vcm inp inn ibias sample sample_top clk_comp d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 comp compb
+ sar_core

* SAR logic inputs, sized as the library's inv_1
xcomp_n comp_load comp 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
xcomp_p comp_load comp vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
xcompb_n compb_load compb 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
xcompb_p compb_load compb vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1

.control
* t3 is 18.38 ns and CLK_COMP rises at t3 + 3.845 ns and t3 + 80.745 ns, so the reads are 0.1 ns
* before those, at t3 + 3.745 ns and t3 + 80.645 ns
set levels = ( 1 0 )
set names = ( pos neg )
set found = ( )
set index = 0
foreach level $levels
  let index = $index + 1
  set index = "$&index"
  alterparam pos = $level
  reset
  tran 10p 102.97n 0 50p
  write hold_{$index}.raw
  let lsb = 2 * v(vdd)[0] / 1024
  let split = v(xdut.topn) - v(xdut.topp)
  meas tran first find split at=22.125n
  meas tran back find split at=99.025n
  let drift = (back - first) / lsb
  let size = abs(drift)
  echo "first_$names[$index]_v = $&first"
  echo "drift_$names[$index]_lsb = $&drift"
  set found = ( $found $&size )
end

* a polarity that failed adds nothing to the list, and then no figure is printed
if $#found eq 2
  let first = $found[1]
  let second = $found[2]
  let worst = first * (first ge second) + second * (second gt first)
  echo "drift_lsb = $&worst"
end
.endc
.end

trial_settling: differential top-plate voltage of the SAR core at the comparator's clock edge in each bit's trial, against its settled value

* One run for each bit k, with the input at that trial's threshold, where the trial's pattern (D[k]
* alone) leaves both top plates level. D holds the pattern of the trial before (D[k+1] alone) from the
* start, SAMPLE and SAMPLE_TOP rise at 3 ns for the two-cycle window of 15.38 ns, and SAMPLE_TOP falls
* 0.3 ns before SAMPLE. CLK_COMP is high in the second half of every cycle from t3 on, and D takes the
* trial's pattern when CLK_COMP falls at the end of cycle 3, so the DAC has the low half of cycle 4
* before the read. The MSB's trial starts at the sampling instant and is read in cycle 3. Every digital
* input is driven through a buffer of the kit's sg13g2_buf_2 size from ideal edges, so D and CLK_COMP
* reach the core with like delays.
.param bit = 9
.param prev = {min(bit + 1, 9)}
.param edge = 100p
.param start = 3n
.param window = 15.38n
.param early = 0.3n
.param cycle = 7.69n
.param t3 = {start + window}
.param turn = {t3 + cycle}

* trial k's threshold: P group k at VREFP and N group k at VREFN against the input, VREFP = VDD
.param threshold = {vdd * (pwr(2, bit + 1) / 1024 - 1)}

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

vinp inp_src 0 {vdd / 2 + threshold / 2}
vinn inn_src 0 {vdd / 2 - threshold / 2}
rinp inp_src inp {50 + rfeed_vinp}
rinn inn_src inn {50 + rfeed_vinn}

* comparator bias into its tail mirror
ibias vdd bias_src 10u
rbias bias_src ibias 50

* two inverters of the kit's sg13g2_buf_2 size
.subckt drive_buf a y vdd vss
xn0 mid a vss vss sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
xp0 mid a vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
xn1 y mid vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
xp1 y mid vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
.ends drive_buf

vsample sample_src 0 pulse(0 {vdd} {start} {edge} {edge} {window - edge} 1)
vsample_top sample_top_src 0 pulse(0 {vdd} {start} {edge} {edge} {window - edge - early} 1)
vclk clk_src 0 pulse(0 {vdd} {t3 + cycle / 2} {edge} {edge} {cycle / 2 - edge} {cycle})
vd9 d9_src 0 pwl(0 {vdd * (prev == 9)} {turn} {vdd * (prev == 9)} {turn + edge} {vdd * (bit == 9)})
vd8 d8_src 0 pwl(0 {vdd * (prev == 8)} {turn} {vdd * (prev == 8)} {turn + edge} {vdd * (bit == 8)})
vd7 d7_src 0 pwl(0 {vdd * (prev == 7)} {turn} {vdd * (prev == 7)} {turn + edge} {vdd * (bit == 7)})
vd6 d6_src 0 pwl(0 {vdd * (prev == 6)} {turn} {vdd * (prev == 6)} {turn + edge} {vdd * (bit == 6)})
vd5 d5_src 0 pwl(0 {vdd * (prev == 5)} {turn} {vdd * (prev == 5)} {turn + edge} {vdd * (bit == 5)})
vd4 d4_src 0 pwl(0 {vdd * (prev == 4)} {turn} {vdd * (prev == 4)} {turn + edge} {vdd * (bit == 4)})
vd3 d3_src 0 pwl(0 {vdd * (prev == 3)} {turn} {vdd * (prev == 3)} {turn + edge} {vdd * (bit == 3)})
vd2 d2_src 0 pwl(0 {vdd * (prev == 2)} {turn} {vdd * (prev == 2)} {turn + edge} {vdd * (bit == 2)})
vd1 d1_src 0 pwl(0 {vdd * (prev == 1)} {turn} {vdd * (prev == 1)} {turn + edge} {vdd * (bit == 1)})
vd0 d0_src 0 pwl(0 {vdd * (prev == 0)} {turn} {vdd * (prev == 0)} {turn + edge} {vdd * (bit == 0)})

xbsample sample_src sample vdd 0 drive_buf
xbsample_top sample_top_src sample_top vdd 0 drive_buf
xbclk clk_src clk_comp vdd 0 drive_buf
xbd9 d9_src d9 vdd 0 drive_buf
xbd8 d8_src d8 vdd 0 drive_buf
xbd7 d7_src d7 vdd 0 drive_buf
xbd6 d6_src d6 vdd 0 drive_buf
xbd5 d5_src d5 vdd 0 drive_buf
xbd4 d4_src d4 vdd 0 drive_buf
xbd3 d3_src d3 vdd 0 drive_buf
xbd2 d2_src d2 vdd 0 drive_buf
xbd1 d1_src d1 vdd 0 drive_buf
xbd0 d0_src d0 vdd 0 drive_buf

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
* The read is at CLK_COMP's rise at the core's pin in the trial, the first rise for the MSB and the
* second for the others, and the settled value at the same phase two cycles later, with the pattern
* held. The comparator is in reset at both, so its kick is the same in each. CLK_COMP's fourth rise
* comes about 45.3 ns into the run and its third about 37.6 ns.
set bits = ( 9 8 7 6 5 4 3 2 1 0 )
set found = ( )
foreach bit $bits
  alterparam bit = $bit
  reset
  if $bit eq 9
    set read = 1
    set late = 3
    tran 10p 38.2n 0 50p
  else
    set read = 2
    set late = 4
    tran 10p 45.9n 0 50p
  end
  let lsb = 2 * v(vdd)[0] / 1024
  let half = v(vdd)[0] / 2
  let split = v(xdut.topn) - v(xdut.topp)
  meas tran at_edge find split when v(clk_comp)=$&half rise=$read
  meas tran settled find split when v(clk_comp)=$&half rise=$late
  let error = (at_edge - settled) / lsb
  let size = abs(error)
  echo "error_b{$bit}_lsb = $&error"
  set found = ( $found $&size )
end

* a bit whose run failed adds nothing to the list, and then no figure is printed
if $#found eq 10
  let worst = 0
  foreach size $found
    if $size gt worst
      let worst = $size
    end
  end
  echo "error_lsb = $&worst"
end
.endc
.end

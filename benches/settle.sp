settle: sampled differential charge of the SAR core's CDAC against its settled value, full-scale step and step to mid-scale

* Both steps start from the bottom-plate levels that a conversion of code 0 leaves (every D low: P
* groups at VREFN, N groups at VREFP). The input then sits at positive full scale (dif = 1) or at
* mid-scale (dif = 0) about VREFP/2. SAMPLE and SAMPLE_TOP rise at 3 ns for the two-cycle window of
* 15.38 ns, and SAMPLE_TOP falls 0.3 ns before SAMPLE. Before 3 ns the bootstrap capacitor charges.
.param dif = 0
.param on = 0
.param edge = 100p
.param start = 3n
.param window = 15.38n
.param early = 0.3n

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

vinp inp_src 0 {vdd / 2 + dif * vdd / 2}
vinn inn_src 0 {vdd / 2 - dif * vdd / 2}
rinp inp_src inp {50 + rfeed_vinp}
rinn inn_src inn {50 + rfeed_vinn}

* comparator bias into its tail mirror
ibias vdd bias_src 10u
rbias bias_src ibias 50

* on = 1 holds both switches on for the operating point that gives the settled charge
vsample sample 0 pulse({on * vdd} {vdd} {start} {edge} {edge} {window - edge} 1)
vsample_top sample_top 0 pulse({on * vdd} {vdd} {start} {edge} {edge} {window - edge - early} 1)
vd9 d9 0 0
vd8 d8 0 0
vd7 d7 0 0
vd6 d6 0 0
vd5 d5 0 0
vd4 d4 0 0
vd3 d3 0 0
vd2 d2 0 0
vd1 d1 0 0
vd0 d0 0 0

* comparator in reset while sampling
vclk clk_comp 0 0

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
* The charge of a side is its units' charge, sum of w (v(top) - v(bottom)), in units of one unit
* capacitor. It is read when SAMPLE starts to fall at 18.38 ns: the top plates are isolated by then,
* so the charge no longer changes, and the bottom plates have not yet left the input. The
* bootstrapped gate of the VCM switch has no DC level, so in the operating point the settled top
* plates are taken at VCM, where the on switch holds them with no current flowing.
set steps = ( 1 0 )
set names = ( fs mid )
set found = ( )
set index = 0
foreach scale $steps
  let index = $index + 1
  set index = "$&index"
  alterparam dif = $scale
  alterparam on = 1
  reset
  op
  let lsb = 2 * v(vrefp) / 1024
  let qp = 512*(v(vcm)-v(xdut.bp9)) + 256*(v(vcm)-v(xdut.bp8)) + 128*(v(vcm)-v(xdut.bp7)) + 64*(v(vcm)-v(xdut.bp6)) + 32*(v(vcm)-v(xdut.bp5)) + 16*(v(vcm)-v(xdut.bp4)) + 8*(v(vcm)-v(xdut.bp3)) + 4*(v(vcm)-v(xdut.bp2)) + 2*(v(vcm)-v(xdut.bp1)) + (v(vcm)-v(xdut.bp0)) + (v(vcm)-v(xdut.bpd))
  let qn = 512*(v(vcm)-v(xdut.bn9)) + 256*(v(vcm)-v(xdut.bn8)) + 128*(v(vcm)-v(xdut.bn7)) + 64*(v(vcm)-v(xdut.bn6)) + 32*(v(vcm)-v(xdut.bn5)) + 16*(v(vcm)-v(xdut.bn4)) + 8*(v(vcm)-v(xdut.bn3)) + 4*(v(vcm)-v(xdut.bn2)) + 2*(v(vcm)-v(xdut.bn1)) + (v(vcm)-v(xdut.bn0)) + (v(vcm)-v(xdut.bnd))
  let settled = (qp - qn) / 1024
  set settled = "$&settled"
  set lsb = "$&lsb"

  alterparam on = 0
  reset
  tran 10p 18.38n 0 50p
  write settle_{$index}.raw
  let last = length(time) - 1
  let qp = 512*(v(xdut.topp)-v(xdut.bp9)) + 256*(v(xdut.topp)-v(xdut.bp8)) + 128*(v(xdut.topp)-v(xdut.bp7)) + 64*(v(xdut.topp)-v(xdut.bp6)) + 32*(v(xdut.topp)-v(xdut.bp5)) + 16*(v(xdut.topp)-v(xdut.bp4)) + 8*(v(xdut.topp)-v(xdut.bp3)) + 4*(v(xdut.topp)-v(xdut.bp2)) + 2*(v(xdut.topp)-v(xdut.bp1)) + (v(xdut.topp)-v(xdut.bp0)) + (v(xdut.topp)-v(xdut.bpd))
  let qn = 512*(v(xdut.topn)-v(xdut.bn9)) + 256*(v(xdut.topn)-v(xdut.bn8)) + 128*(v(xdut.topn)-v(xdut.bn7)) + 64*(v(xdut.topn)-v(xdut.bn6)) + 32*(v(xdut.topn)-v(xdut.bn5)) + 16*(v(xdut.topn)-v(xdut.bn4)) + 8*(v(xdut.topn)-v(xdut.bn3)) + 4*(v(xdut.topn)-v(xdut.bn2)) + 2*(v(xdut.topn)-v(xdut.bn1)) + (v(xdut.topn)-v(xdut.bn0)) + (v(xdut.topn)-v(xdut.bnd))
  let sampled = (qp[last] - qn[last]) / 1024
  let error = abs(sampled - $settled) / $lsb
  echo "settled_$names[$index]_v = $settled"
  echo "sampled_$names[$index]_v = $&sampled"
  echo "error_$names[$index]_lsb = $&error"
  set found = ( $found $&error )
end

* a step that failed adds nothing to the list, and then no figure is printed
if $#found eq 2
  let first = $found[1]
  let second = $found[2]
  let worst = first * (first ge second) + second * (second gt first)
  echo "error_lsb = $&worst"
end
.endc
.end

mirror_ratio: nmos_mirror_10_ptap with 10 uA in and OUT at the preamplifier's tail voltage

vsup vdd 0 {vdd}

* input current
iin vdd in_src 10u
rin in_src in_meas 50
vin in_meas in 0

xdut in out 0 nmos_mirror_10_ptap

* OUT holder, set from the pair below
vout out_src 0 0.13
rout out_src out 50

* the preamplifier pair at the tail current sets the tail's drain voltage
* Its gates sit at the 0.6 V input common mode and its drains 0.3 V below the supply, where the rppd
* loads hold them, so its joined sources give the voltage that the tail's drain sees at this corner.
vpair_g pair_g_src 0 0.6
rpair_g pair_g_src pair_g 50
vpair_d vdd pair_d_src 0.3
rpair_d pair_d_src pair_d 50
xpair pair_g pair_g pair_d pair_d pair_tail 0 diff_pair_4f_ptap
ipair pair_tail 0 100u

.control
op
* The 5 mV across rout at 100 uA is added, so the drain sits at the pair's source.
let vtail = v(pair_tail)
let vset = vtail + 50 * 100u
alter vout dc = vset
op
let error_pct = 100 * abs(-i(vout) / (10 * i(vin)) - 1)
echo "error_pct = $&error_pct"
.endc

.end

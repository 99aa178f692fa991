pmos_mirror_ratio: pmos_mirror_2_ntap with 10 uA out of IN and OUT 0.3 V below the supply

vsup vdd 0 {vdd}

* input current
vin in in_meas 0
rin in_meas in_src 50
iin in_src 0 10u

xdut in out vdd pmos_mirror_2_ntap

* OUT holder
* 0.3 V is the least headroom that the charge pump will leave its current source, and the ratio
* error is largest there because the diode sits at 0.4 V to 0.6 V.
vout vdd out_src 0.3
rout out_src out 50

.control
op
let error_pct = 100 * abs(-i(vout) / (2 * i(vin)) - 1)
echo "error_pct = $&error_pct"
.endc

.end

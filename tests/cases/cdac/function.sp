cdac_function: V(TOPN) - V(TOPP) of the 4-bit CDAC at the end of each bit trial, one instance a code

* codes.sp holds each code's instance with its inputs, D levels, initial top plates and measures
.include spice/cdac_4b.spice
.include codes.sp

vsup vdd 0 {vdd}
vrefp vrefp_src 0 {vrefp}
vrefn vrefn_src 0 {vrefn}
vcm vcm_src 0 {vcm}

* two-cycle sampling window, SAMPLE_TOP falls first
vsample sample 0 pulse(0 {vdd} {start} {edge} {edge} {window - edge} 1)
vsample_top sample_top 0 pulse(0 {vdd} {start} {edge} {edge} {window - edge - early} 1)

.tran {time_step} {stop}
.end

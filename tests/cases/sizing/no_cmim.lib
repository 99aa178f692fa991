* Mismatch card cut down to the rfcmim subcircuit, with no cap_cmim.

.model cmim_core C (TC1=3.6E-6 TC2=2E-9 TNOM=27 CJ=cap_carea CJSW=40E-18)

.subckt cap_rfcmim PLUS MINUS bn
.param l=7u
.param w=7u
.param mm_ok=1
.param sf=1E-6
.param cap_carea_mm='agauss(1, 0.01, (mm_ok != 1 ? 0 : 1))'
Cmim PLUS MINUS cmim_core l=l/sf w=w/sf scale='(1+(cap_carea_mm-1)/sqrt(l*w*1e12))'
.ends cap_rfcmim

pair_offset: diff_pair_4f_ptap input offset at 100 uA tail and 0.6 V common mode

vsup vdd 0 {vdd}

* inputs split about the common mode
* vdif is in millivolts, so the measure below prints the offset in its unit.
vcm cm 0 0.6
vdif dif 0 0
ep inp_src cm dif 0 0.5m
en inn_src cm dif 0 -0.5m
rp inp_src inp 50
rn inn_src inn 50

* drains at the latch's input common mode, 0.3 V below the supply
vdrain vdd drain 0.3
vmp drain dp_meas 0
vmn drain dn_meas 0
rdp dp_meas dp 50
rdn dn_meas dn 50

xdut inp inn dp dn tail 0 diff_pair_4f_ptap

itail tail 0 100u

.control
dc vdif -30 30 0.1
let balance = i(vmp) - i(vmn)
meas dc offset_mv when balance = 0
.endc

.end

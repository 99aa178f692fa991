* comparator stand-in: preamplifier of gain preamp_gain from each input into 10 MOhm and output_cap, no latch
.subckt comparator VDD VSS IBIAS INP INN CLK_COMP COMP COMPB
rbias IBIAS VSS 60k

ep dp_drive VSS INP VSS {preamp_gain}
en dn_drive VSS INN VSS {preamp_gain}
rp dp_drive dp 10Meg
rn dn_drive dn 10Meg
cp dp VSS {output_cap}
cn dn VSS {output_cap}

rcomp COMP VSS 1Meg
rcompb COMPB VSS 1Meg
.ends comparator

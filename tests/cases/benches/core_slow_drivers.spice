* sar_core stand-in: core_ideal.spice with B4's and B6's drivers slowed by b4_extra_ohm and b6_extra_ohm on both sides
.include core_parts.spice

.subckt sar_core VDD VSS VREFP VREFN VCM VINP VINN IBIAS SAMPLE SAMPLE_TOP CLK_COMP
+ D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 COMP COMPB
xlevels VDD VSS SAMPLE SAMPLE_TOP D9 D8 D7 D6 D5 D4 D3 D2 D1 D0
+ sample_on top_on bit9 bit8 bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0 cdac_levels

* B4's gate is weak below 3/4 VDD on the P side and above 1/4 VDD on the N side
xp TOPP BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BPD VINP VREFP VREFN
+ bit9 bit8 bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0 sample_on top_on VCM VDD VSS
+ cdac_side weak_low=-1 weak_high=0.75 leak={leak_p}
+ b4_extra_ohm={b4_extra_ohm} b6_extra_ohm={b6_extra_ohm}
xn TOPN BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 BND VINN VREFN VREFP
+ bit9 bit8 bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0 sample_on top_on VCM VDD VSS
+ cdac_side weak_low=0.25 weak_high=2 leak={leak_n}
+ b4_extra_ohm={b4_extra_ohm} b6_extra_ohm={b6_extra_ohm}

xcomp VDD VSS IBIAS TOPN TOPP CLK_COMP COMP COMPB comp_kick
.ends sar_core

* sar_core stand-in: core_ideal.spice that holds CLK_COMP near VSS through 10 Ohm while VINP is above 3/8 VDD
.include core_parts.spice

.subckt sar_core VDD VSS VREFP VREFN VCM VINP VINN IBIAS SAMPLE SAMPLE_TOP CLK_COMP
+ D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 COMP COMPB
xlevels VDD VSS SAMPLE SAMPLE_TOP D9 D8 D7 D6 D5 D4 D3 D2 D1 D0
+ sample_on top_on bit9 bit8 bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0 cdac_levels

* B4's gate is weak below 3/4 VDD on the P side and above 1/4 VDD on the N side
xp TOPP BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BPD VINP VREFP VREFN
+ bit9 bit8 bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0 sample_on top_on VCM VDD VSS
+ cdac_side weak_low=-1 weak_high=0.75 leak={leak_p}
xn TOPN BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 BND VINN VREFN VREFP
+ bit9 bit8 bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0 sample_on top_on VCM VDD VSS
+ cdac_side weak_low=0.25 weak_high=2 leak={leak_n}

xcomp VDD VSS IBIAS TOPN TOPP CLK_COMP COMP COMPB comp_kick

* The inputs sit at mid-scale only in trial_settling's MSB run, so only that run loses its clock.
bhold CLK_COMP VSS I = V(CLK_COMP, VSS) * (1 + tanh((V(VINP, VSS) - 0.375 * V(VDD, VSS)) / 0.02)) / 20
.ends sar_core

* comparator stand-in for comp_noise_tran: the preamplifier of comp_preamp for .noise (gain preamp_gain
* into 10 MOhm and output_cap at each side, so its input-referred noise is sqrt(2 kT / output_cap) over
* the gain), and beside it the clocked decision of comp_clocked, which takes the sign of
* INP - INN + input_offset at CLK_COMP rising, its outputs crossing VDD/2 decision_delay later
.subckt comparator VDD VSS IBIAS INP INN CLK_COMP COMP COMPB
rbias IBIAS VSS 60k

ep dp_drive VSS INP VSS {preamp_gain}
en dn_drive VSS INN VSS {preamp_gain}
rp dp_drive dp 10Meg
rn dn_drive dn 10Meg
cp dp VSS {output_cap}
cn dn VSS {output_cap}

bsign sign VSS V=V(VDD, VSS) / 2 * (1 + tanh(1e6 * (V(INP) - V(INN) + {input_offset})))
abridge [CLK_COMP sign] [clock data] half_supply
aflop data clock null null decision decision_bar flop
adelay decision comp_late delay
adelayb decision_bar compb_late delay
aout [comp_late compb_late] [comp_level compb_level] ramp
bcomp COMP VSS V=V(VDD, VSS) * V(comp_level)
bcompb COMPB VSS V=V(VDD, VSS) * V(compb_level)

.model half_supply adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model flop d_dff(clk_delay=1p rise_delay=1p fall_delay=1p)
.model delay d_buffer(rise_delay={decision_delay - 13p} fall_delay={decision_delay - 13p})
.model ramp dac_bridge(out_low=0 out_high=1 t_rise=20p t_fall=20p)
.ends comparator

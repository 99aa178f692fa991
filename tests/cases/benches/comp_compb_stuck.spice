* comparator stand-in: takes the sign of INP - INN at CLK_COMP rising, COMP crossing VDD/2 2 ns later, while COMPB stays at VSS
.subckt comparator VDD VSS IBIAS INP INN CLK_COMP COMP COMPB
rbias IBIAS VSS 60k

bsign sign VSS V=V(VDD, VSS) / 2 * (1 + tanh(1e5 * (V(INP) - V(INN))))
abridge [CLK_COMP sign] [clock data] half_supply
aflop data clock null null decision null flop
adelay decision comp_late delay
aout [comp_late] [comp_level] ramp

* outputs
bcomp COMP VSS V=V(VDD, VSS) * V(comp_level)
bcompb COMPB VSS V=0

.model half_supply adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model flop d_dff(clk_delay=1p rise_delay=1p fall_delay=1p)
.model delay d_buffer(rise_delay=2n fall_delay=2n)
.model ramp dac_bridge(out_low=0 out_high=1 t_rise=20p t_fall=20p)
.ends comparator

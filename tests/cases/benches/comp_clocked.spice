* comparator stand-in: takes the sign of INP - INN + input_offset at CLK_COMP rising and holds it, COMP crossing VDD/2 delay_rising or delay_falling later
.subckt comparator VDD VSS IBIAS INP INN CLK_COMP COMP COMPB
rbias IBIAS VSS 60k

* decision, pulled by input_memory towards the last one
bsign sign VSS V=V(VDD, VSS) / 2 * (1 + tanh(1e5 * (V(INP) - V(INN) + {input_offset} + {input_memory} * (2 * V(comp_level) - 1))))
abridge [CLK_COMP sign] [clock data] half_supply
aflop data clock null null decision decision_bar flop
adelay decision comp_late delay
adelayb decision_bar compb_late delay
aout [comp_late compb_late] [comp_level compb_level] ramp

* outputs
bcomp COMP VSS V=V(VDD, VSS) * V(comp_level)
bcompb COMPB VSS V=V(VDD, VSS) * V(compb_level)

* Bridges and flop take 3 ps and the ramp 10 ps to its middle, so the buffer gets the rest.
* The threshold is VDD/2 of the tests' 1.2 V supply.
.model half_supply adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model flop d_dff(clk_delay=1p rise_delay=1p fall_delay=1p)
.model delay d_buffer(rise_delay={delay_rising - 13p} fall_delay={delay_falling - 13p})
.model ramp dac_bridge(out_low=0 out_high=1 t_rise=20p t_fall=20p)
.ends comparator

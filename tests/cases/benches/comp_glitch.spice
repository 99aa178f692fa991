* comparator stand-in: COMP swings to the new decision 1 ns after CLK_COMP rising and back 0.5 ns later, and keeps it only from 5 ns, after the clock falls
.subckt comparator VDD VSS IBIAS INP INN CLK_COMP COMP COMPB
rbias IBIAS VSS 60k

bsign sign VSS V=V(VDD, VSS) / 2 * (1 + tanh(1e5 * (V(INP) - V(INN))))
abridge [CLK_COMP sign] [clock data] half_supply
aflop data clock null null decision null flop

* An odd count of the three delayed copies is the new decision.
aswing decision swing swing_delay
areturn decision return return_delay
asettle decision settle settle_delay
aodd [swing return settle] comp_digital odd
aout [comp_digital] [comp_level] ramp

* outputs
bcomp COMP VSS V=V(VDD, VSS) * V(comp_level)
bcompb COMPB VSS V=V(VDD, VSS) * (1 - V(comp_level))

.model half_supply adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model flop d_dff(clk_delay=1p rise_delay=1p fall_delay=1p)
.model swing_delay d_buffer(rise_delay=1n fall_delay=1n)
.model return_delay d_buffer(rise_delay=1.5n fall_delay=1.5n)
.model settle_delay d_buffer(rise_delay=5n fall_delay=5n)
.model odd d_xor(rise_delay=1p fall_delay=1p)
.model ramp dac_bridge(out_low=0 out_high=1 t_rise=20p t_fall=20p)
.ends comparator

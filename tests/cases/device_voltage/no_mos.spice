* a DUT of passive devices only
.subckt dut vdd vss a b
R1 a mid 1k
C1 mid vss 1.3f
XC1 mid b cap_cmim w=5u l=5u m=1
XR1 vdd b rppd w=0.5u l=2u
.ends

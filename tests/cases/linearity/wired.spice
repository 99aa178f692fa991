* ten-bit cdac of ideal units and 2 fF of wiring on each group net
.subckt cdac TOPP TOPN BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BPD BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 BND
XPCB9 TOPP BP9 cap_cmim w=1.15u l=1.15u m=512
XPCB8 TOPP BP8 cap_cmim w=1.15u l=1.15u m=256
XPCB7 TOPP BP7 cap_cmim w=1.15u l=1.15u m=128
XPCB6 TOPP BP6 cap_cmim w=1.15u l=1.15u m=64
XPCB5 TOPP BP5 cap_cmim w=1.15u l=1.15u m=32
XPCB4 TOPP BP4 cap_cmim w=1.15u l=1.15u m=16
XPCB3 TOPP BP3 cap_cmim w=1.15u l=1.15u m=8
XPCB2 TOPP BP2 cap_cmim w=1.15u l=1.15u m=4
XPCB1 TOPP BP1 cap_cmim w=1.15u l=1.15u m=2
XPCB0 TOPP BP0 cap_cmim w=1.15u l=1.15u m=1
XPCBD TOPP BPD cap_cmim w=1.15u l=1.15u m=1
XNCB9 TOPN BN9 cap_cmim w=1.15u l=1.15u m=512
XNCB8 TOPN BN8 cap_cmim w=1.15u l=1.15u m=256
XNCB7 TOPN BN7 cap_cmim w=1.15u l=1.15u m=128
XNCB6 TOPN BN6 cap_cmim w=1.15u l=1.15u m=64
XNCB5 TOPN BN5 cap_cmim w=1.15u l=1.15u m=32
XNCB4 TOPN BN4 cap_cmim w=1.15u l=1.15u m=16
XNCB3 TOPN BN3 cap_cmim w=1.15u l=1.15u m=8
XNCB2 TOPN BN2 cap_cmim w=1.15u l=1.15u m=4
XNCB1 TOPN BN1 cap_cmim w=1.15u l=1.15u m=2
XNCB0 TOPN BN0 cap_cmim w=1.15u l=1.15u m=1
XNCBD TOPN BND cap_cmim w=1.15u l=1.15u m=1
CWP9 TOPP BP9 2e-15
CWP8 TOPP BP8 2e-15
CWP7 TOPP BP7 2e-15
CWP6 TOPP BP6 2e-15
CWP5 TOPP BP5 2e-15
CWP4 TOPP BP4 2e-15
CWP3 TOPP BP3 2e-15
CWP2 TOPP BP2 2e-15
CWP1 TOPP BP1 2e-15
CWP0 TOPP BP0 2e-15
CWPD TOPP BPD 2e-15
CWN9 TOPN BN9 2e-15
CWN8 TOPN BN8 2e-15
CWN7 TOPN BN7 2e-15
CWN6 TOPN BN6 2e-15
CWN5 TOPN BN5 2e-15
CWN4 TOPN BN4 2e-15
CWN3 TOPN BN3 2e-15
CWN2 TOPN BN2 2e-15
CWN1 TOPN BN1 2e-15
CWN0 TOPN BN0 2e-15
CWND TOPN BND 2e-15
.ends cdac

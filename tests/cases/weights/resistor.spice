* RC extraction: the P top plate split in two pieces
.subckt cdac TOPP TOPN BP0 BPD BN0 BND
XPCB0 TOPP BP0 cap_cmim w=1.15u l=1.15u m=1
XPCBD TOPP_1 BPD cap_cmim w=1.15u l=1.15u m=1
XNCB0 TOPN BN0 cap_cmim w=1.15u l=1.15u m=1
XNCBD TOPN BND cap_cmim w=1.15u l=1.15u m=1
R0 TOPP TOPP_1 12.5
.ends cdac

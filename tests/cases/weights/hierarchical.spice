* cdac built from a side subcircuit
.subckt side TOP B0 BD
XCB0 TOP B0 cap_cmim w=1.15u l=1.15u m=1
XCBD TOP BD cap_cmim w=1.15u l=1.15u m=1
.ends side
.subckt cdac TOPP TOPN BP0 BPD BN0 BND
XP TOPP BP0 BPD side
XN TOPN BN0 BND side
.ends cdac

* three-bit array with a garbled value on C1
.subckt cdac TOPP TOPN BP2 BP1 BP0 BPD BN2 BN1 BN0 BND VSS
XPCB2 TOPP BP2 cap_cmim w=1.15u l=1.15u m=4
XPCB1 TOPP BP1 cap_cmim w=1.15u l=1.15u m=2
XPCB0 TOPP BP0 cap_cmim w=1.15u l=1.15u m=1
XPCBD TOPP BPD cap_cmim w=1.15u l=1.15u m=1
XNCB2 TOPN BN2 cap_cmim w=1.15u l=1.15u m=4
XNCB1 TOPN BN1 cap_cmim w=1.15u l=1.15u m=2
XNCB0 TOPN BN0 cap_cmim w=1.15u l=1.15u m=1
XNCBD TOPN BND cap_cmim w=1.15u l=1.15u m=1
* wiring to the top plates
C0 TOPP BP2 0.62f
C1 TOPP BP1 0.3.1f
C2 TOPP BP0 0.115f
C3 TOPN BN2 0.58f
C4 TOPN BN0 0.12f
C5 TOPP BN1 0.04f
C6 TOPP VSS 3.1f
C7 TOPN VSS 2.7f
C8 TOPP TOPN 0.85f
* bottom plates to the substrate
C9 BP2 VSS 1.9f
C10 BN2 VSS 1.7f
C11 BP0 VSS 0.42f
.ends cdac

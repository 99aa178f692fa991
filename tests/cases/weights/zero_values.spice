* three-bit array whose capacitors are all 0 f
.subckt cdac TOPP TOPN
CP2 TOPP BP2 0f
CP1 TOPP BP1 0f
CP0 TOPP BP0 0f
CPD TOPP BPD 0f
CN2 TOPN BN2 0f
CN1 TOPN BN1 0f
CN0 TOPN BN0 0f
CND TOPN BND 0f
.ends cdac

* comparator stand-in: outputs that never move, COMP at VDD and COMPB at VSS
.subckt comparator VDD VSS IBIAS INP INN CLK_COMP COMP COMPB
rbias IBIAS VSS 60k
bcomp COMP VSS V=V(VDD, VSS)
bcompb COMPB VSS V=0
.ends comparator

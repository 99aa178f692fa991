* tg_switch and tg_switch_w70_f7 stand-in: an open switch, 1 fF between A and B and no DC path
.subckt tg_switch A B EN ENB VDD VSS
C1 A B 1f
.ends tg_switch

.subckt tg_switch_w70_f7 A B EN ENB VDD VSS
X1 A B EN ENB VDD VSS tg_switch
.ends tg_switch_w70_f7

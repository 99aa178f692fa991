* tg_switch and tg_switch_w70_f7 stand-in: 1 kOhm with a 3 kOhm bump at 0.6 V and a 5 kOhm bump at VDD
.subckt tg_switch A B EN ENB VDD VSS
B1 A B I=V(A,B)/(1000+3000*exp(-((V(A)-0.6)/0.05)**2)+5000*exp(-((V(A)-V(VDD))/0.05)**2))
.ends tg_switch

.subckt tg_switch_w70_f7 A B EN ENB VDD VSS
X1 A B EN ENB VDD VSS tg_switch
.ends tg_switch_w70_f7

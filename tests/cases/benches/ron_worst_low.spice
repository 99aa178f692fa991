* tg_switch and tg_switch_w70_f7 stand-in: 1 kOhm with a 5 kOhm bump at 0.3 V and a 3 kOhm bump at 0.9 V
.subckt tg_switch A B EN ENB VDD VSS
B1 A B I=V(A,B)/(1000+5000*exp(-((V(A)-0.3)/0.05)**2)+3000*exp(-((V(A)-0.9)/0.05)**2))
.ends tg_switch

.subckt tg_switch_w70_f7 A B EN ENB VDD VSS
X1 A B EN ENB VDD VSS tg_switch
.ends tg_switch_w70_f7

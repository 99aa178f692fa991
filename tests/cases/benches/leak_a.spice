* tg_switch stand-in: 550 MOhm from A to VSS and 1100 MOhm from B, so 2 nA and 1 nA at 1.1 V
.subckt tg_switch A B EN ENB VDD VSS
R1 A VSS 550Meg
R2 B VSS 1100Meg
.ends tg_switch

* tg_switch stand-in: 1100 MOhm from A to VSS and 550 MOhm from B, so 1 nA and 2 nA at 1.1 V
.subckt tg_switch A B EN ENB VDD VSS
R1 A VSS 1100Meg
R2 B VSS 550Meg
.ends tg_switch

* three NMOS fingers as one multiplied instance, one in each placement of the arrayed case
XM1 d g s vss sg13_lv_nmos w=1u l=0.2u m=3

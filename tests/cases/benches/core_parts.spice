* parts of the sar_core stand-ins

* switch and bit levels from 0 to 1, turning at VDD/2
.subckt cdac_levels VDD VSS SAMPLE SAMPLE_TOP D9 D8 D7 D6 D5 D4 D3 D2 D1 D0
+ SAMPLE_ON TOP_ON BIT9 BIT8 BIT7 BIT6 BIT5 BIT4 BIT3 BIT2 BIT1 BIT0
bsample_on SAMPLE_ON VSS V = 0.5 * (1 + tanh((V(SAMPLE, VSS) - V(VDD, VSS) / 2) / 0.02))
btop_on TOP_ON VSS V = 0.5 * (1 + tanh((V(SAMPLE_TOP, VSS) - V(VDD, VSS) / 2) / 0.02))
bbit9 BIT9 VSS V = 0.5 * (1 + tanh((V(D9, VSS) - V(VDD, VSS) / 2) / 0.02))
bbit8 BIT8 VSS V = 0.5 * (1 + tanh((V(D8, VSS) - V(VDD, VSS) / 2) / 0.02))
bbit7 BIT7 VSS V = 0.5 * (1 + tanh((V(D7, VSS) - V(VDD, VSS) / 2) / 0.02))
bbit6 BIT6 VSS V = 0.5 * (1 + tanh((V(D6, VSS) - V(VDD, VSS) / 2) / 0.02))
bbit5 BIT5 VSS V = 0.5 * (1 + tanh((V(D5, VSS) - V(VDD, VSS) / 2) / 0.02))
bbit4 BIT4 VSS V = 0.5 * (1 + tanh((V(D4, VSS) - V(VDD, VSS) / 2) / 0.02))
bbit3 BIT3 VSS V = 0.5 * (1 + tanh((V(D3, VSS) - V(VDD, VSS) / 2) / 0.02))
bbit2 BIT2 VSS V = 0.5 * (1 + tanh((V(D2, VSS) - V(VDD, VSS) / 2) / 0.02))
bbit1 BIT1 VSS V = 0.5 * (1 + tanh((V(D1, VSS) - V(VDD, VSS) / 2) / 0.02))
bbit0 BIT0 VSS V = 0.5 * (1 + tanh((V(D0, VSS) - V(VDD, VSS) / 2) / 0.02))
.ends cdac_levels

* group of 2 fF units with its input gate and a driver of 10 kOhm per unit, with extra_ohm more in
* series
.subckt cdac_group TOP BOTTOM INPUT HIGH LOW BIT SAMPLE_ON VSS units=1 ohm=1 extra_ohm=0
cgroup TOP BOTTOM {units * 2f}
bgate INPUT BOTTOM I = V(INPUT, BOTTOM) * V(SAMPLE_ON, VSS) / {ohm}
bdriver BOTTOM LOW I = (V(BOTTOM, LOW) - V(BIT, VSS) * V(HIGH, LOW))
+ * (1 - V(SAMPLE_ON, VSS)) * {units} / (10k + {units * extra_ohm})
.ends cdac_group

* The input gate has weak_ohm while the plate is between weak_low and weak_high, as fractions of VDD,
* and strong_ohm outside.
.subckt cdac_band_group TOP BOTTOM INPUT HIGH LOW BIT SAMPLE_ON VDD VSS
+ units=1 weak_ohm=1 strong_ohm=1 weak_low=0 weak_high=1 extra_ohm=0
cgroup TOP BOTTOM {units * 2f}
bband band VSS V = 0.5 * (tanh((V(BOTTOM, VSS) - V(VDD, VSS) * {weak_low}) / 0.01)
+ - tanh((V(BOTTOM, VSS) - V(VDD, VSS) * {weak_high}) / 0.01))
bgate INPUT BOTTOM I = V(INPUT, BOTTOM) * V(SAMPLE_ON, VSS)
+ / ({strong_ohm} + ({weak_ohm} - {strong_ohm}) * V(band, VSS))
bdriver BOTTOM LOW I = (V(BOTTOM, LOW) - V(BIT, VSS) * V(HIGH, LOW))
+ * (1 - V(SAMPLE_ON, VSS)) * {units} / (10k + {units * extra_ohm})
.ends cdac_band_group

* One side. Every input gate has unit_ohm per unit except B4's. D = 1 drives a group to HIGH, and the
* dummy stays at LOW. A group's extra_ohm slows its driver.
.subckt cdac_side TOP B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 BD INPUT HIGH LOW
+ BIT9 BIT8 BIT7 BIT6 BIT5 BIT4 BIT3 BIT2 BIT1 BIT0 SAMPLE_ON TOP_ON VCM VDD VSS
+ weak_low=0 weak_high=1 leak=0
+ b9_extra_ohm=0 b8_extra_ohm=0 b7_extra_ohm=0 b6_extra_ohm=0 b5_extra_ohm=0
+ b4_extra_ohm=0 b3_extra_ohm=0 b2_extra_ohm=0 b1_extra_ohm=0 b0_extra_ohm=0
x9 TOP B9 INPUT HIGH LOW BIT9 SAMPLE_ON VSS cdac_group units=512 ohm={unit_ohm / 512} extra_ohm={b9_extra_ohm}
x8 TOP B8 INPUT HIGH LOW BIT8 SAMPLE_ON VSS cdac_group units=256 ohm={unit_ohm / 256} extra_ohm={b8_extra_ohm}
x7 TOP B7 INPUT HIGH LOW BIT7 SAMPLE_ON VSS cdac_group units=128 ohm={unit_ohm / 128} extra_ohm={b7_extra_ohm}
x6 TOP B6 INPUT HIGH LOW BIT6 SAMPLE_ON VSS cdac_group units=64 ohm={unit_ohm / 64} extra_ohm={b6_extra_ohm}
x5 TOP B5 INPUT HIGH LOW BIT5 SAMPLE_ON VSS cdac_group units=32 ohm={unit_ohm / 32} extra_ohm={b5_extra_ohm}
x4 TOP B4 INPUT HIGH LOW BIT4 SAMPLE_ON VDD VSS cdac_band_group units=16
+ weak_ohm={b4_weak_ohm} strong_ohm={b4_strong_ohm} weak_low={weak_low} weak_high={weak_high}
+ extra_ohm={b4_extra_ohm}
x3 TOP B3 INPUT HIGH LOW BIT3 SAMPLE_ON VSS cdac_group units=8 ohm={unit_ohm / 8} extra_ohm={b3_extra_ohm}
x2 TOP B2 INPUT HIGH LOW BIT2 SAMPLE_ON VSS cdac_group units=4 ohm={unit_ohm / 4} extra_ohm={b2_extra_ohm}
x1 TOP B1 INPUT HIGH LOW BIT1 SAMPLE_ON VSS cdac_group units=2 ohm={unit_ohm / 2} extra_ohm={b1_extra_ohm}
x0 TOP B0 INPUT HIGH LOW BIT0 SAMPLE_ON VSS cdac_group units=1 ohm={unit_ohm} extra_ohm={b0_extra_ohm}
xd TOP BD INPUT HIGH LOW VSS SAMPLE_ON VSS cdac_group units=1 ohm={unit_ohm}

* The top plate leaks only while its own input is high, so the positive full scale shows the P leak
* and the negative one the N leak.
btop TOP VCM I = V(TOP, VCM) * V(TOP_ON, VSS) / {top_ohm}
+ - {leak} * V(INPUT, VSS) / V(VDD, VSS) * (1 - V(TOP_ON, VSS))
.ends cdac_side

* Comparator with an ideal continuous decision. It kicks INN, the P top plate, in two ways: through
* kick_f from CLK_COMP, which it takes back when the clock falls, and by drawing kick_a while the clock
* is high, which stays on the plate. IBIAS sits at 0.6 V with the benches' 10 uA.
.subckt comp_kick VDD VSS IBIAS INP INN CLK_COMP COMP COMPB
rbias IBIAS VSS 60k
ckick CLK_COMP INN {kick_f}
bkick INN VSS I = {kick_a} * V(CLK_COMP, VSS) / V(VDD, VSS)
bcomp COMP VSS V = V(VDD, VSS) / 2 * (1 + tanh((V(INP, VSS) - V(INN, VSS)) / 0.01))
bcompb COMPB VSS V = V(VDD, VSS) - V(COMP, VSS)
.ends comp_kick

Transmission gate and load resistors
====================================

The last two primitives are the transmission gate, which samples the input onto the bottom plates and ties the top plates to VCM, and the matched rppd pair that loads the comparator's preamplifier. ``rusca.prims.tg_switch`` and ``rusca.prims.res_pair`` draw them:

.. code-block:: python

   from rusca import tech, prims
   g = tech.grids("sg13g2")
   unit = prims.tg_switch(g)                          # tg_switch
   msb = prims.tg_switch(g, width=70, fingers=7)      # tg_switch_w70_f7
   loads = prims.guard_ring(prims.res_pair(g), kind="ptap")   # res_pair_ptap

As with the other primitives, every argument that differs from its default adds a tag to the cell's name.

Transmission gate
-----------------

``tg_switch(g, width=1.0, length=0.13, fingers=1)`` puts an sg13_lv_nmos and an sg13_lv_pmos in parallel between A and B. Both devices have ``width`` um of gate in ``fingers`` fingers of ``length``, with sources on A and drains on B. The switch conducts while EN is high and ENB low. The complementary drive comes from outside, because the core makes it with its own inverters.

.. list-table::
   :header-rows: 1

   * - Port
     - Use
   * - A, B
     - switch terminals
   * - EN
     - NMOS gate, high for on
   * - ENB
     - PMOS gate, low for on
   * - VDD
     - n-well of the PMOS, on its ntap ring
   * - VSS
     - substrate of the NMOS, on its ptap ring

Each device is a row of single-finger transistors, drawn like the pair and the mirrors (Transistor primitives, Fingers and Routing), with A and B on Metal3 buses below the row and the gate's bus above it. The NMOS row sits in a ptap ring and the PMOS row in an ntap ring above it, with the PMOS ring's n-well NW.e1 (0.62 um) clear of the ptap ring's diffusion. Two Metal4 straps at the left end join the A buses and the B buses of both rows, and A and B carry a pin in each row. The rows have no dummy fingers. No terminal of a switch finger is on the body net, so there is no body bus to strap, and each ring carries its body pin alone.

The finger width is ``width / fingers`` and must be a multiple of 10 nm from 0.33 um to the PCell's 10 um. The extracted core counts every finger as a transistor, so wide switches use few wide fingers.

.. list-table::
   :header-rows: 1

   * - Cell
     - Each device
     - Use
     - Size
     - Wiring
   * - ``tg_switch``
     - one 1 um / 0.13 um finger
     - the unit gate: input gate of the groups of one and two units (bits 1 and 0, the dummy), and the starting size of the top-plate gates
     - 6.41 x 14.75 um
     - 5.5 fF
   * - ``tg_switch_w70_f7``
     - seven 10 um / 0.13 um fingers
     - input gate of the MSB group (512 units)
     - 12.53 x 32.75 um
     - 52.5 fF

Sizes are the LEF sizes and wiring the ``CELL.wiring_fF`` figures of ``signoff run signoff/prims.toml``. Most of the MSB gate's wiring, 37.7 fF, lies between A and B, where the source and drain strips of neighbouring fingers face each other. It is in parallel with the gate while it conducts, and while it is off the input gate sits between the input and a bottom plate that its driver holds, so it costs no sampled charge.

Sizing
~~~~~~

The plan gives the input gates a width proportional to their group, about 140 um of each device for a whole side (rusca architecture, Switches and drivers), so every group settles with the same time constant. The MSB group's 512 units take 70 um. Its worst level is near mid-scale at ss_cold, which is why the settle bench steps to mid-scale as well as to full scale (design review, R2).

Narrow devices are much weaker per micron in this kit. At ss_cold the 1 um gate has 184 kOhm, where the 70 um gate's 1080 Ohm scaled by width would suggest 76 kOhm. The unit gate therefore serves only the groups of one and two units. The groups of four and eight units need 2 um or more, which the core will draw as their own variants. Seven 10 um fingers are also better than twelve of 7 um: 84 um of 7 um fingers gives 1052 Ohm at ss_cold, hardly better than the 70 um gate.

Leakage sets the top-plate gates. Their channel is the minimum, because a longer one leaks more in this kit, not less (see Off leakage below).

Characterisation
~~~~~~~~~~~~~~~~

Three testbenches run on the extracted gates at the seven corners. Every source has 50 Ohm in series, and the resistance is read from the voltages at the gate's own terminals.

.. list-table::
   :header-rows: 1

   * - Bench
     - Cell
     - Set-up
     - Figures
   * - ``tg_ron``
     - ``tg_switch_w70_f7``
     - EN at VDD, ENB at 0, A 0.5 mV above the level and B 0.5 mV below it, level swept from 0 to VDD in 100 steps
     - ``ron_ohm``, the worst (V(A) - V(B)) / I, and ``level_v``, the level where it peaks
   * - ``tg_ron_unit``
     - ``tg_switch``
     - as ``tg_ron``
     - as ``tg_ron``
   * - ``tg_leak``
     - ``tg_switch``
     - EN at 0, ENB at VDD, 1.1 V across in one copy and the reverse in another
     - ``leak_na``, the largest current at any of the four terminals

``tg_leak`` reads every terminal, because the junctions add to the channel current on one side only. ``tg_ron`` divides by both of its figures after the sweep, so a failed measure, or the zero that ngspice gives for an empty window, voids the run. An open gate voids it too. ``tests/test_benches.py`` runs each deck on ideal stand-ins: a peak placed at 0.3 V, at 0.9 V and at VDD, leakage on A and then on B, and the failures above.

Limits
~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Reason
   * - ``tg_ron.ron_ohm``
     - 10 Ohm to 1.4 kOhm at every corner
     - The MSB gate drives 512 units (1.11 pF), and with all groups settling together it also sees 50 Ohm x 2.2 pF = 0.11 ns of the source. A time constant of 1.7 ns (rusca architecture, Budgets) then allows (1.7 ns - 0.11 ns) / 1.11 pF = 1.43 kOhm. The lower limit fails a shorted gate, which would otherwise print a tiny resistance.
   * - ``tg_ron_unit.ron_ohm``
     - 10 Ohm to 360 kOhm at every corner
     - The unit gate serves groups of at most two units (4.34 fF), so the same time constant allows (1.7 ns - 0.11 ns) / 4.34 fF = 366 kOhm.
   * - ``tg_leak.leak_na``
     - 10 nA at every corner
     - Summed over a full-scale conversion at ff_hot, a one-unit VCM gate on each plate and a one-unit equaliser lose 0.021 LSB of differential top-plate voltage for each nA of this figure (Study figures below). At 10 nA that is 0.21 LSB, under half of the 0.5 LSB hold row.

Signed-off figures
~~~~~~~~~~~~~~~~~~

``signoff run signoff/prims.toml`` of the commit that added these rows gave the figures below on the extracted cells. Resistances are in Ohm and the peak levels in V.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
     - sf
     - fs
   * - ``tg_ron.ron_ohm``
     - 89.3
     - 173.6
     - 1080
     - 45.0
     - 37.4
     - 86.0
     - 92.7
   * - level (``tg_ron.level_v``)
     - 0.696
     - 0.616
     - 0.572
     - 0.805
     - 0.898
     - 0.672
     - 0.732
   * - ``tg_ron_unit.ron_ohm``
     - 7928
     - 17032
     - 183759
     - 3590
     - 2751
     - 7683
     - 8174
   * - level (``tg_ron_unit.level_v``)
     - 0.648
     - 0.572
     - 0.551
     - 0.752
     - 0.832
     - 0.624
     - 0.684
   * - ``tg_leak.leak_na``
     - 0.026
     - 0.765
     - 0.0001
     - 0.006
     - 6.52
     - 0.014
     - 0.064

ss_cold binds the resistance. There the MSB gate peaks at 0.57 V, within 30 mV of mid-scale (0.54 V), and its time constant on 1.11 pF is 1.2 ns. At the rails the study gave it 9.6 Ohm (0 V) and 36 Ohm (VDD). ff_hot binds the leakage. The levels come from the runs' logs, because ``level_v`` has no row.

Hand check
~~~~~~~~~~

``benches/study/tg_hand.py`` simulates each device alone with its source at the level and its drain 1 mV above it, takes 1 mV / I_D as its resistance, and puts the two in parallel (1 / (1 / R_N + 1 / R_P)). The whole gate is simulated in the same run.

.. list-table::
   :header-rows: 1

   * - Corner, level
     - Gate
     - NMOS alone
     - PMOS alone
     - Parallel
     - Whole gate
   * - tt, 0.6 V
     - unit
     - 11.2 kOhm
     - 19.0 kOhm
     - 7.06 kOhm
     - 7.04 kOhm
   * - tt, 0.6 V
     - MSB
     - 84.4 Ohm
     - 271 Ohm
     - 64.3 Ohm
     - 64.2 Ohm
   * - ss_cold, 0.54 V
     - MSB
     - 731 Ohm
     - 6718 Ohm
     - 659 Ohm
     - 652 Ohm

The two agree within 1.2 %, so the figure is the two channels and nothing else. At ss_cold the NMOS carries 90 % of the conduction at mid-scale.

Off leakage
~~~~~~~~~~~

The off current is the NMOS channel. The plan expected a longer channel to cure the leakage of the top-plate gates (design review, R8), but in this kit the NMOS threshold at ff_hot falls with length, from 0.35 V at 0.13 um to 0.17 V at 0.5 um, the reverse short-channel effect of its halo implant. ``benches/study/tg_study.py`` gave these currents at ff_hot in nA, for the bench's 1.1 V and for the levels of a full-scale conversion's first trial, where the plates sit at -0.06 V and 1.26 V and VCM is 0.6 V:

.. list-table::
   :header-rows: 1

   * - Gate
     - 1.1 V across
     - VCM gate, plate at -0.06 V
     - Equaliser, -0.06 V to 1.26 V
   * - 1 um / 0.13 um (unit)
     - 6.52
     - 19.5
     - 34.3
   * - 1 um / 0.2 um
     - 18.9
     - 65.0
     - 99.1
   * - 1 um / 0.3 um
     - 33.6
     - 122
     - 178
   * - 1 um / 0.5 um
     - 42.6
     - 159
     - 221
   * - 2 um / 0.13 um
     - 14.7
     - 43.9
     - 76.2
   * - 70 um / 0.13 um (MSB)
     - 845
     - 2560
     - 4220

A narrower NMOS (2.9 nA at 0.5 um width) or two minimum-length NMOS in series (1.5 nA) do lower it, so those are the remedies if the top-plate gates need more. The plates do not stay at their first-trial levels. The residue halves at every bit, and one bit later the low plate is at 0.27 V, where its NMOS is well off. Summed over the ten bit cycles (7.69 ns each, 2.2 pF a plate), the unit gates lose 0.135 LSB, of which the equaliser takes 0.10 LSB because it sees the whole 1.32 V. Holding the first-trial levels for all 77 ns instead gives 1.35 LSB, which is R8's estimate of about 1 LSB.

Load resistors
--------------

``res_pair(g, value=6000.0, pattern="ABBA", dummies=2, width_um=1.0)`` draws two rppd resistors, A from A1 to A2 and B from B1 to B2, of ``value`` ohms each at tt and 27 C. Each letter of the pattern is one straight segment of the kit's rppd PCell, the segments of a resistor are in series in pattern order, and ``dummies`` dummy segments with both heads on VSS stand at each end. The defaults give DD ABBA DD with two segments a resistor. Straight segments keep the PCell's own l on every device, so the bend rule of LVS never applies. The substrate terminal of every segment is VSS, and the pair is signed off in a ptap ring as ``res_pair_ptap``.

.. list-table::
   :header-rows: 1

   * - Port
     - Use
   * - A1, A2
     - ends of resistor A
   * - B1, B2
     - ends of resistor B
   * - VSS
     - substrate and dummies, on the ring

Each head goes down on Metal2 to a Metal3 bus, below the row for lower heads and above it for upper ones. A starts at the lower heads and B at the upper ones, so B's buses above the row mirror A's below it, and the series joints alternate between the two sides. A1 and B1 each have 3.15 fF of wiring, and A2 and B2 4.85 fF. The segment pitch of 1.82 um comes from the SalBlock space (Sal.b). The cell is 18.65 x 20.38 um.

The segment length comes from the kit's model, with the sheet resistance of 260 Ohm per square, 35 Ohm um for each contact head, and the width widened by 0.006 um twice (once in the kit's subcircuit and once by the model card's xw). The default segments are 1 um x 11.40 um, 5997.7 Ohm a resistor. An ngspice operating point of the written subcircuit gave 5997.71 Ohm, and ``tests/test_res_pair.py`` holds the two within 0.01 %.

Magic gives each segment's body a floating net of its own, with about 2 fF on it. These nets load nothing in simulation, but they are about half of the cell's 33.8 fF ``wiring_fF`` figure.

Characterisation
~~~~~~~~~~~~~~~~

``res_match`` passes 50 uA through each resistor from the supply, as the preamplifier's drain current does, and reads each resistance from the voltage across it and the current in a 0 V source at its supply end. An open resistor therefore voids the run. It prints ``value_ohm``, the mean of both, and ``mismatch_pct``, 100 (R_A - R_B) / mean. It runs at the seven corners, with res wcs at ss and bcs at ff, and over 40 mismatch samples at tt.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Reason
   * - ``res_match.value_ohm``
     - 5.3 kOhm to 7.0 kOhm at every corner
     - The upper limit keeps the preamplifier's output at 50 uA at 0.73 V or more at 1.08 V, where the latch pair's threshold is about 0.52 V and its tail switch needs about 0.1 V. The lower limit is 4 % under the 5.5 kOhm at ff_hot that gives the plan's gain of 3.2 there.
   * - ``res_match.mismatch_pct``
     - sigma 1.0 % over 40 samples at tt
     - The loads' share of the preamplifier's offset is (dR / R) x I_D / gm, and with I_D / gm about 67 mV 1.0 % gives 0.67 mV. Added in root sum square to the pair's 2.7 mV that makes 2.78 mV.

``signoff run signoff/prims.toml`` of the commit that added these rows gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
     - sf
     - fs
   * - ``res_match.value_ohm``
     - 5998
     - 6703
     - 6531
     - 5370
     - 5507
     - 5998
     - 5998
   * - ``res_match.mismatch_pct``, sigma
     - 0.520
     -
     -
     -
     -
     -
     -

The value spread is the kit's sheet-resistance corners (234 and 286 Ohm per square against 260) and the body's 170 ppm/K.

The mismatch sigma was compared with a hand calculation (``benches/study/res_hand.py``). The kit's r3_cmc card varies the sheet resistance by 1.5 % / sqrt(L W), the width by 0.01 um / sqrt(L) and the length by 0.01 um / sqrt(W), with L and W of the device in um. For a resistor of w 1 um and 23.2 um in one segment these give 0.31 %, 0.21 % and 0.04 % of one resistor, so 0.371 % together, and sqrt(2) times that, 0.524 %, for the difference. 40 samples on a schematic of such single-segment resistors gave 0.521 %, and the extracted cell, with two segments of 11.4 um a resistor, 0.520 %. A resistor in several segments has nearly the same sigma (0.516 % with four), because the terms average over the same area. A 2 um pair would halve the figure to 0.24 %, which changes the comparator's offset by under 0.5 %.

Note that the kit's mismatch library draws each deviation as gauss(1, 1, 1), whose mean in ngspice is 1 and not 0. Every resistor of a mismatch run is therefore shifted by about one sigma of its own local variation, and the 40 samples average 6031 Ohm against 6020 Ohm without mismatch. The difference between the resistors is not affected, but a value read from a mismatch run is not the nominal one.

Study figures
-------------

``benches/study/tg_study.py`` ran these on schematic netlists with plain ngspice 45 before the layouts existed, with 1 mV across and 100 steps of the level. Each entry is the worst resistance and the level where it peaks.

.. list-table::
   :header-rows: 1

   * - Gate (width / fingers / length)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - 1 um / 1 / 0.13 um
     - 7.93 k at 0.65 V
     - 17.1 k at 0.57 V
     - 184 k at 0.55 V
     - 3.59 k at 0.75 V
     - 2.75 k at 0.83 V
   * - 2 um / 1 / 0.13 um
     - 3.71 k at 0.66 V
     - 7.73 k at 0.58 V
     - 70.4 k at 0.56 V
     - 1.74 k at 0.77 V
     - 1.37 k at 0.85 V
   * - 1 um / 1 / 0.5 um
     - 11.8 k at 0.84 V
     - 18.7 k at 0.73 V
     - 27.5 k at 0.64 V
     - 7.45 k at 0.96 V
     - 8.62 k at 1.06 V
   * - 56 um / 7 / 0.13 um
     - 115 at 0.70 V
     - 226 at 0.61 V
     - 1495 at 0.57 V
     - 57.1 at 0.81 V
     - 47.1 at 0.88 V
   * - 70 um / 7 / 0.13 um
     - 89.3 at 0.70 V
     - 174 at 0.62 V
     - 1080 at 0.57 V
     - 44.9 at 0.82 V
     - 37.3 at 0.90 V
   * - 80 um / 8 / 0.13 um
     - 78.1 at 0.70 V
     - 152 at 0.62 V
     - 945 at 0.57 V
     - 39.3 at 0.82 V
     - 32.7 at 0.90 V
   * - 84 um / 12 / 0.13 um
     - 77.7 at 0.70 V
     - 154 at 0.61 V
     - 1052 at 0.57 V
     - 38.5 at 0.81 V
     - 31.6 at 0.88 V

56 um fails the 1.4 kOhm limit at ss_cold, and 70 um keeps 23 % margin. A longer channel is stronger near mid-rail at ss_cold (27.5 kOhm at 0.5 um) for the same threshold reason that makes it leak, and weaker at the rails and the fast corners as usual. The extracted cells gave the same figures as these schematics to four digits.

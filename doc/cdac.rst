Capacitor DAC
=============

The CDAC samples the differential input on the bottom plates of two binary-weighted arrays while their top plates sit at VCM, and then drives each bit group to VREFP or VREFN as the SAR logic tries the bits. ``rusca.blocks.cdac`` builds it around the ``cap_array`` primitive of the README example:

.. code-block:: python

   from rusca import tech, prims, blocks
   g = tech.grids("sg13g2")
   cdac_array = prims.cap_array(g, bits=10, placement="common_centroid", dummy_ring=True)
   dac = blocks.cdac(g, array=cdac_array)           # cdac
   dac.write("build")                               # build/spice/cdac.spice and build/plans/cdac.csv
   wider = blocks.cdac(g, array=cdac_array, vcm_w_um=8)

The block has its circuit only, written from the array's own circuit and plan. Its layout comes next, so ``write()`` puts the SPICE netlist and the plan under the folder and no GDS or LEF, and ``signoff/sar_core.toml`` lists the cell with ``layout = ""``. Every size is a field of ``blocks.CdacSizes`` and can be changed by name. A 4-bit array gives a 4-bit CDAC with D3 to D0, which the functional test uses.

.. list-table::
   :header-rows: 1

   * - Port
     - Use
   * - VDD, VSS
     - supply
   * - VREFP, VREFN
     - references of the drivers; VREFP also biases the drivers' n-wells
   * - VCM
     - 0.6 V for the top plates while SAMPLE_TOP is high
   * - VINP, VINN
     - differential input, common mode VREFP/2
   * - SAMPLE
     - input gates on while high; the drivers are off while it is high
   * - SAMPLE_TOP
     - top-plate switches on while high; falls 0.3 ns before SAMPLE, which is the sampling instant
   * - D9 ... D0
     - bit levels from the SAR logic; D[k] = 1 puts P group k at VREFP and N group k at VREFN
   * - TOPP, TOPN
     - top plates; the comparator takes TOPN on its positive input

Circuit
-------

Each side is the array's circuit on its own nets: the top plate (TOPP or TOPN), the bottom plate of each group (BP9 ... BP0 and BPD, BN9 ... BND), and the ring and empty sites on VSS. Each group has an input transmission gate from VINP or VINN to its bottom plate, and a driver, a PMOS to VREFP and an NMOS to VREFN. Every transistor is a finger of at most 10 um, as the transistor rows draw them.

.. list-table:: Input gate and drivers of each group, one side, in um of gate
   :header-rows: 1

   * - Group
     - Units
     - Input gate, each device
     - Driver PMOS
     - Driver NMOS
   * - B9
     - 512
     - 70 (7 fingers)
     - 17 (2 fingers)
     - 7
   * - B8
     - 256
     - 35 (4 fingers)
     - 8.5
     - 3.5
   * - B7
     - 128
     - 17.5 (2 fingers)
     - 4.25
     - 1.75
   * - B6
     - 64
     - 8.75
     - 2.12
     - 0.88
   * - B5
     - 32
     - 4.38
     - 1.06
     - 0.44
   * - B4
     - 16
     - 4
     - 0.53
     - 0.33
   * - B3, B2
     - 8, 4
     - 2
     - 0.33
     - 0.33
   * - B1, B0, BD
     - 2, 1, 1
     - 1
     - 0.33
     - 0.33

The input gates are proportional to their group, 70 um for the 512 units of the MSB (``input_msb_um``), so that every group settles with about the same time constant. Narrow gates are weaker for their width in this kit (Transmission gate and load resistors, Sizing), so the small groups take floors (``input_floors``): 1 um up to two units, 2 um up to eight and 4 um up to sixteen. With the 4 um floor, B4's gate and units have an R C of 0.80 ns at ss_cold, the MSB's 0.79 ns (``cdac_hand.py`` at commit f45c446). The drivers are proportional to the plan's 17 um PMOS and 7 um NMOS for the MSB, with the 0.33 um finger as their floor.

D[k] reaches each P group through a NAND (PMOS gate, with SB) and a NOR (NMOS gate, with SS), and each N group through the same gates from its complement DB[k]. SB and SS are the input gates' own controls, so a driver turns on only after its input gate has turned off. The dummy group's PMOS gate is tied to VDD on the P side and its NMOS gate to VSS on the N side, so the P dummy goes to VREFN and the N dummy to VREFP once SAMPLE falls. In each NAND and NOR, the inner node of the series stack is held at its rail by a 0.33 um device while SAMPLE is high. Without it the node floated whenever the stack was off, and in the study's run of commit 092abb3 the falling edge of SB pushed it 0.14 V below VSS at tt.

The input gates turn on slowly and off fast. SB falls through a 2 um NMOS and rises through 16 um of PMOS, and SS rises through a 2 um PMOS and falls through 8 um of NMOS (``soft_w_um``, ``buffer_n_um``, ``buffer_p_um``). SS then reaches 90 % of VDD 2.2 ns after SAMPLE rises at ss_cold. Gates that turn on at full strength move the bottom plates faster than the VCM switch can carry the array's charge, so the top plates swing by much of the step. In the study's variant with 8 um on both edges (``hard_start``), the P dummy's plate was pushed below VSS as the window opened, and its PMOS driver saw 1.22 VDD at ss_cold.

Top-plate switch
~~~~~~~~~~~~~~~~

Each top plate goes to VCM through one 6 um / 0.13 um sg13_lv_nmos, and both gates are the node BG of one bootstrap circuit (``top_switch = "boosted"``, ``vcm_w_um``). While SAMPLE_TOP is low, BG sits at VSS through an NMOS cascode whose upper gate is on VDD, and the bootstrap capacitor CBOOST charges to VDD between BT and BB. While SAMPLE_TOP is high, BYDN pulls the gate of BPASS down to BB, BPASS puts BT on BG, BBV lifts BB to VCM as BG rises, and BG settles at VCM + 0.79 VDD at ss_cold. The switch then has 311 Ohm at ss_cold, against 81 Ohm for the plan's 10 um device with its gate at the full VCM + VDD (``cdac_hand.py`` at commit f45c446).

.. list-table:: Bootstrap devices
   :header-rows: 1

   * - Device
     - Size
     - Role
   * - CBOOST
     - cap_cmim 10 um x 10 um, about 150 fF (``boost_cap_um``)
     - the bootstrap capacitor, BT over BB
   * - CANCHOR
     - cap_cmim 8 um x 8 um, BB to VSS (``anchor_cap_um``)
     - holds BB while BT first charges BG; with a 1.15 um capacitor (``small_anchor``) both plates fell below VSS and BYDN saw 1.28 VDD at ss_cold
   * - BCHG, BPASS
     - PMOS 1 um, n-well on BT
     - charge BT from VDD while BG is low; pass BT to BG while SAMPLE_TOP is high
   * - BYUP
     - PMOS 1 um / 0.5 um, n-well on BT (``keeper_l_um``)
     - keeps BPASS off while BG is low; long, so that BYDN overcomes it at once
   * - BYDN, BBV, BBS
     - NMOS 1 um
     - gate of BPASS to BB; BB to VCM; BB to VSS
   * - BOFF_C, BOFF
     - NMOS 2 um (``cascode_w_um``) and 1 um
     - BG to VSS; the upper gate on VDD keeps BOFF_C within VDD from drain to source

The bootstrap is shared by both sides, because both switches have their source on VCM. The ``tg`` and ``stacked`` choices of ``top_switch`` are the other candidates of the study: a transmission gate on SAMPLE_TOP and its complement, and two boosted NMOS in series.

Benches
-------

Both benches drive the CDAC as the plan's timing does: SAMPLE and SAMPLE_TOP rise together 3 ns into the run, and the window lasts two 7.69 ns cycles, with SAMPLE_TOP falling 0.3 ns before SAMPLE. Each input has 50 Ohm in series, and VREFP, VREFN and VCM have 10 Ohm each. VREFP is the corner's VDD. Before the window, every bottom plate holds the level that the previous conversion of the opposite full scale left.

``settle`` (``benches/settle.sp``) runs two steps, each from the levels of code 0: to positive full scale and to mid-scale. The charge on each side is the sum over its groups of the units times the voltage from top plate to bottom plate, read when SAMPLE starts to fall. By then the top plates are isolated, so the charge no longer changes. An operating point with both switches on gives the settled value. The bootstrapped gate has no DC level, so there the top plates are taken at VCM, where the on switch holds them with no current. ``error_lsb`` is the worse of the two differential charge errors, in LSB of 2 VREFP / 1024.

``hold`` (``benches/hold.sp``) samples a full-scale input of either sign, takes D to the first trial's pattern in the window's second cycle, runs the ten trials of code 1023 or code 0, and returns D to the first trial's pattern for an eleventh cycle. The differential top-plate voltage is read in the middle of the first trial and of the return, where the comparator decides. Between the two reads every trial's plate levels stand for one cycle, so the change is the charge that leaked over the conversion. ``drift_lsb`` is the worse sign.

Both decks write their waveforms, and their post script ``python -m rusca.bench.device_voltage`` reads every transistor of the cell from the run's netlist and prints ``vmax_ratio``, the largest gate-source, gate-drain or drain-source voltage of any of them at any time, over the corner's VDD. Our rows ``device_voltage`` (hold) and ``device_voltage_sampling`` (settle) in ``signoff/sar_core.toml`` hold it to 1.1, because ``signoff`` judges no voltage across devices and BG sits above VDD.

Sampling study
--------------

The study ran the settle and hold benches on the schematic of each candidate at all seven corners, with ``signoff sim --schematic`` through the configuration's ``cdac_spice`` entry:

.. code-block:: sh

   .venv/bin/python benches/study/sampling_study.py --out build/study -j 8 \
       boosted_6: boosted_4:vcm_w_um=4 tg_20:top_switch=tg,vcm_w_um=20 ...
   .venv/bin/python benches/study/sampling_study.py --out build/study --table

Each variant keeps the defaults except the sizes that its name gives. The lines from ``boosted_6`` to ``tg_100`` ran at commit f45c446, and the last four at commit 3f63a0d, whose CDAC circuit is the same.

.. list-table::
   :header-rows: 1

   * - Variant
     - Change from the defaults
   * - boosted_6
     - none: the chosen design
   * - boosted_4, boosted_8
     - VCM switch of 4 um or 8 um
   * - stacked_8
     - two 8 um boosted NMOS in series a side, the 10 um bootstrap capacitor
   * - stacked_8c16, stacked_12c16
     - two 8 um or 12 um boosted NMOS in series a side, a 16 um bootstrap capacitor
   * - tg_20, tg_100
     - a transmission gate of 20 um or 100 um (each device) on SAMPLE_TOP, no bootstrap
   * - hard_start
     - both edges of SB and SS at full strength (8 um)
   * - small_anchor
     - a 1.15 um anchor capacitor on BB
   * - input_50, input_100
     - the MSB's input gate at 50 um or 100 um, the other groups in proportion

The tables below are the output of ``--table`` on the study's ``study.csv``, pasted as written. They give each variant's figure at every corner, the settle error and the hold drift in LSB and the largest device voltage over VDD. Both rows ask for 0.5 LSB, and we keep 20 % of it, so 0.4 LSB.

.. csv-table:: settle.error_lsb
   :header: variant, tt, ss_hot, ss_cold, ff_cold, ff_hot, sf, fs

   boosted_6, 0.00447, 0.00996, 0.339, 0.00423, 0.00469, 0.00358, 0.00554
   boosted_4, 0.0025, 0.163, 0.862, 0.00256, 0.0024, 0.00216, 0.00307
   boosted_8, 0.00645, 0.00723, 0.247, 0.00592, 0.00718, 0.00512, 0.00796
   stacked_8, 1.39, 107, 264, 0.0049, 0.00564, 3.58, 0.445
   stacked_8c16, 0.0131, 0.064, 0.455, 0.0123, 0.0131, 0.0104, 0.0159
   stacked_12c16, 0.0202, 0.0353, 0.462, 0.019, 0.0213, 0.0158, 0.0248
   tg_20, 0.0115, 0.189, 32.6, 0.0148, 0.0222, 0.0128, 0.0101
   tg_100, 0.194, 0.246, 1.47, 0.167, 0.251, 0.196, 0.164
   hard_start, 0.00417, 0.00939, 0.277, 0.0039, 0.00438, 0.00333, 0.00521
   small_anchor, 0.00475, 0.006, 0.206, 0.00451, 0.00479, 0.00373, 0.00594
   input_50, 0.00639, 0.0124, 1.05, 0.00586, 0.00687, 0.0051, 0.00788
   input_100, 0.00306, 0.00854, 0.159, 0.00315, 0.00356, 0.00248, 0.00383

.. csv-table:: hold.drift_lsb
   :header: variant, tt, ss_hot, ss_cold, ff_cold, ff_hot, sf, fs

   boosted_6, 0.000853, 0.000948, 0.000474, 0.00892, 0.285, 0.00128, 0.00128
   boosted_4, 0.000853, 0.000474, 0.000474, 0.0112, 0.167, 0.00128, 0.00171
   boosted_8, 0.000853, 0.000948, 0.000474, 0.00853, 0.42, 0.00128, 0.00128
   stacked_8, 0.00768, 0.0126, 0.000569, 0.00465, 0.164, 0.00427, 0.0107
   stacked_8c16, 0.00683, 0.00711, 0.000474, 0.00465, 0.169, 0.00384, 0.00939
   stacked_12c16, 0.0102, 0.00948, 0.000474, 0.00815, 0.232, 0.00512, 0.0145
   tg_20, 0.00128, 0.0256, 0.000474, 0.00659, 0.896, 0.00213, 0.00384
   tg_100, 0.00299, 0.0725, 0.000474, 0.0031, 1.34, 0.00341, 0.00512
   hard_start, 0.000853, 0.000474, 0.0019, 0.0031, 0.285, 0.00128, 0.00128
   small_anchor, 0.000853, 0.000474, 0.000474, 0.00892, 0.286, 0.00128, 0.00128
   input_50, 0.000853, 0.000948, 0.0019, 0.00233, 0.296, 0.00384, 0.00171
   input_100, 0.00128, 0.000474, 0.000948, 0.00349, 0.277, 0.00213, 0.00128

.. csv-table:: settle.vmax_ratio
   :header: variant, tt, ss_hot, ss_cold, ff_cold, ff_hot, sf, fs

   boosted_6, 1.11, 1.16, 1.11, 1.07, 1.12, 1.14, 1.08
   boosted_4, 1.24, 1.3, 1.25, 1.2, 1.26, 1.29, 1.21
   boosted_8, 1.07, 1.08, 1.09, 1.07, 1.06, 1.08, 1.07
   stacked_8, 1.09, 1.09, 1.11, 1.08, 1.07, 1.09, 1.08
   stacked_8c16, 1.15, 1.18, 1.16, 1.14, 1.17, 1.17, 1.14
   stacked_12c16, 1.14, 1.14, 1.17, 1.13, 1.12, 1.15, 1.13
   tg_20, 1.02, 1.03, 1.04, 1.02, 1.02, 1.02, 1.02
   tg_100, 1.04, 1.05, 1.04, 1.03, 1.03, 1.03, 1.04
   hard_start, 1.08, 1.1, 1.08, 1.06, 1.09, 1.1, 1.07
   small_anchor, 1.21, 1.22, 1.28, 1.18, 1.15, 1.21, 1.2
   input_50, 1.11, 1.15, 1.11, 1.08, 1.13, 1.14, 1.09
   input_100, 1.09, 1.15, 1.11, 1.06, 1.1, 1.13, 1.06

.. csv-table:: hold.vmax_ratio
   :header: variant, tt, ss_hot, ss_cold, ff_cold, ff_hot, sf, fs

   boosted_6, 1.11, 1.16, 1.16, 1.09, 1.12, 1.14, 1.11
   boosted_4, 1.24, 1.3, 1.25, 1.2, 1.26, 1.29, 1.21
   boosted_8, 1.1, 1.11, 1.16, 1.09, 1.1, 1.12, 1.11
   stacked_8, 1.1, 1.11, 1.17, 1.09, 1.1, 1.12, 1.12
   stacked_8c16, 1.15, 1.18, 1.16, 1.14, 1.17, 1.17, 1.14
   stacked_12c16, 1.14, 1.14, 1.17, 1.13, 1.12, 1.15, 1.13
   tg_20, 1.1, 1.11, 1.16, 1.12, 1.1, 1.11, 1.1
   tg_100, 1.08, 1.11, 1.16, 1.07, 1.08, 1.09, 1.09
   hard_start, 1.17, 1.18, 1.22, 1.15, 1.1, 1.16, 1.17
   small_anchor, 1.21, 1.22, 1.28, 1.18, 1.15, 1.21, 1.2
   input_50, 1.11, 1.15, 1.16, 1.1, 1.13, 1.14, 1.12
   input_100, 1.09, 1.15, 1.16, 1.07, 1.1, 1.13, 1.1

The transmission gate cannot meet both rows, as the design review expected (R13). At 20 um it leaves 32.6 LSB at ss_cold and already leaks 0.90 LSB at ff_hot; at 100 um it still leaves 1.47 LSB and leaks 1.34 LSB. A wider gate settles better and leaks more, and the gate's own capacitance on the top plate grows with it. A 400 um gate was started on an earlier state of the circuit and stopped after more than 14 CPU-minutes in one run, so it is not in the tables.

The boosted NMOS meets both rows from 6 um. At 4 um the mid-scale step leaves 0.862 LSB at ss_cold, and at 8 um the first trial leaks 0.42 LSB at ff_hot, inside the row but with less than 20 % to spare. Two boosted devices in series leak less, 0.169 LSB at 8 um, but they double the load on BG. With the default capacitor the boost collapses and the top plates never settle at the slow corners, and with a 16 um capacitor, 2.6 times the area, the step still leaves 0.455 LSB at ss_cold. The plan's 70 um MSB input gate is about right: 50 um leaves 1.05 LSB and 100 um 0.159 LSB.

The defaults are therefore one 6 um boosted NMOS a side with the plan's input gates and no equaliser: 0.339 LSB at ss_cold for settling and 0.285 LSB at ff_hot for hold drift. An equaliser was not tried, because the single switch already leaves 30 % of the hold row and an equaliser's leakage in the first trial moves charge between the two plates directly.

Hand checks
-----------

``benches/study/cdac_hand.py`` works both figures from small ngspice runs of single devices, with no transient of the array.

The settle check is the series loop of the mid-scale step at ss_cold. Each side has the source's 50 Ohm, the input gates of all its groups in parallel at VREFP/2 with 1 mV across them, and the VCM switch with its gate at the level that a transient of the bootstrap alone reaches. Twice that, on half a side's capacitance, gives the time constant. The window counts from the moment the last of BG, SS and SB is within 10 % of its final level to SAMPLE_TOP's fall, and the error is the 512 LSB step times exp(-T / tau).

The hold check sums the off VCM switch's current over the ten trials of codes 1023 and 0, each trial's plate levels worked from the switching sequence and held for 7.69 ns, over a side's capacitance. Nearly all of it comes in the first trial, where the low plate sits at -0.06 V at ff_hot.

.. list-table:: Hand checks against the study's simulations, commit f45c446
   :header-rows: 1

   * - VCM switch
     - R at ss_cold
     - tau
     - settle, hand
     - settle, simulated
     - leakage at -0.06 V, ff_hot
     - hold, hand
     - hold, simulated
   * - 4 um
     - 416 Ohm
     - 1.96 ns
     - 0.71 LSB
     - 0.862 LSB
     - 105 nA
     - 0.155 LSB
     - 0.167 LSB
   * - 6 um
     - 311 Ohm
     - 1.71 ns
     - 0.26 LSB
     - 0.339 LSB
     - 179 nA
     - 0.266 LSB
     - 0.285 LSB
   * - 8 um
     - 266 Ohm
     - 1.60 ns
     - 0.16 LSB
     - 0.247 LSB
     - 267 nA
     - 0.394 LSB
     - 0.420 LSB

The whole side's input gates have 344 Ohm at 0.54 V at ss_cold, and BG reaches VCM + 0.79 VDD with the 6 um switch. The hand settle error runs 1.2 to 1.6 times below the simulation, because a single loop leaves out the groups that settle slower than the rest: ``cdac_hand.py`` gives each group's R C at ss_cold, 0.79 ns for the MSB and 1.37 ns for B5. That is close enough to catch a factor of 2 in the simulated error at 4 um and 6 um, but not a simulated error too small by 2 at 8 um. The hold sum is within 7 % of the simulation at every width, with the same sign for each polarity (drift_pos_lsb -0.266 by hand and -0.266 simulated at 6 um, drift_neg_lsb +0.266 and +0.285), so it would catch a factor of 2 or a swapped sign.

Device voltages
---------------

No variant keeps every device within 1.1 VDD at every corner, so the two ``device_voltage`` rows stand open in ``signoff/pending`` with a 'tool:' reason: ``signoff`` judges no voltage across devices, and our post script stands in for it. The worst runs of the chosen design, from the study of commit f45c446:

.. list-table::
   :header-rows: 1

   * - Corner
     - Settle
     - Hold
     - Worst device
   * - tt
     - 1.106
     - 1.106
     - VCM switch (N side), gate to drain, 1.24 ns after the window opens
   * - ss_hot
     - 1.158
     - 1.158
     - the same, 1.81 ns after the window opens
   * - ss_cold
     - 1.114
     - 1.157
     - in hold, the NMOS driver of B0 (N side), gate to source, as VREFN bounces at the return to the first trial's pattern
   * - ff_cold
     - 1.072
     - 1.087
     - in hold, the NMOS driver of B7 (N side), gate to drain, as the second trial starts
   * - ff_hot
     - 1.123
     - 1.123
     - VCM switch, gate to drain, as the window opens
   * - sf
     - 1.145
     - 1.145
     - VCM switch, gate to drain, as the window opens
   * - fs
     - 1.082
     - 1.107
     - in hold, the PMOS driver of B5 (P side), gate to drain, as the second trial starts

Three effects remain. As the window opens, the bottom plates move faster than the 6 um switch can hold the top plates at VCM, and the low plate's dip adds to BG's lift above VCM across the switch's gate and drain. The soft edges of the input gates are a trade. With full-strength edges (``hard_start``) the settle runs stay within 1.10 VDD and settle to 0.277 LSB at ss_cold, but the hold runs reach 1.22 VDD there, because the P dummy's plate is pushed below VSS as the window opens. When a trial switches many groups at once, the 10 Ohm of VREFN lets it bounce, and in the hold bench's return to the first trial's pattern, where nine groups switch together, B0's NMOS driver saw 1.157 VDD from gate to source at ss_cold. And as a trial starts, the top plate's step pushes the groups that hold their level a little past their reference, 1.09 VDD at ff_cold. The layout issue keeps these rows open, and the reference's bounce belongs to the reference's own decoupling.

Functional test
---------------

``tests/test_cdac_function.py`` runs a CDAC built on the 4-bit array at tt, one instance for each of the codes 0, 7, 8 and 15, with the settle bench's timing and sources. After sampling an input in the middle of its code, D steps through the four trials of the switching sequence from a table (``tests/cases/cdac/trials.csv``). At the end of every trial the differential top-plate voltage must be within 5 % of the trial's bit weight from the ideal DAC, and on the side of zero that keeps or drops the bit as the table says. The same voltages checked as if P and N were swapped, or against the complemented table, must fail. The VCM switch is 0.5 um there, because the 10-bit array's 6 um switch adds several femtofarads to a 35 fF top plate. With the 6 um switch the levels fall short of the ideal by more than 5 %, and that case stays in the test as a listed miss.

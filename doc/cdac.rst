Capacitor DAC
=============

The CDAC samples the differential input on the bottom plates of two binary-weighted arrays while their top plates sit at VCM, and then drives each bit group to VREFP or VREFN as the SAR logic tries the bits. ``rusca.blocks.cdac`` builds it around the ``cap_array`` primitive of the README example:

.. code-block:: python

   from rusca import tech, prims, blocks
   g = tech.grids("sg13g2")
   cdac_array = prims.cap_array(g, bits=10, placement="common_centroid", dummy_ring=True)
   dac = blocks.cdac(g, array=cdac_array)           # cdac
   dac.write("build")                               # GDS, SPICE, LEF and plan under build/
   wider = blocks.cdac(g, array=cdac_array, vcm_w_um=10)

The circuit is written from the array's own circuit and plan, and the layout places two copies of the array's layout over the rows of their own side (Layout, below). The layout is drawn when ``design`` or ``write()`` first asks for it, because the 10-bit block takes most of a minute and the tests and the hand checks read its circuit far more often. Every size is a field of ``blocks.CdacSizes`` and can be changed by name. A 4-bit array gives a 4-bit CDAC with D3 to D0, which the functional test uses.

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
     - 80 (8 fingers)
     - 34 (4 fingers)
     - 14 (2 fingers)
   * - B8
     - 256
     - 40 (4 fingers)
     - 17 (2 fingers)
     - 7
   * - B7
     - 128
     - 20 (2 fingers)
     - 8.5
     - 3.5
   * - B6
     - 64
     - 10
     - 4.25
     - 1.75
   * - B5
     - 32
     - 6
     - 3
     - 1.2
   * - B4
     - 16
     - 4
     - 3
     - 1.2
   * - B3, B2
     - 8, 4
     - 2
     - 3
     - 1.2
   * - B1, B0, BD
     - 2, 1, 1
     - 1
     - 3
     - 1.2

The input gates are proportional to their group, 80 um for the 512 units of the MSB (``input_msb_um``), so that every group settles with about the same time constant. Narrow gates are weaker for their width in this kit (Transmission gate and load resistors, Sizing), so the small groups take floors (``input_floors``): 1 um up to two units, 2 um up to eight, 4 um up to sixteen and 6 um up to 32. The sampling study chose 70 um and no floor for B5 on the schematic. The extracted cell needed more, because B5 settled last there (Sizes after extraction). Each driver is sized for the load of its bottom plate, the group's units and the plate's wiring, and must settle a trial in the low half of a cycle, 3.85 ns (SAR core, Trial settling). The MSB's drivers are 34 um PMOS and 14 um NMOS (``driver_p_msb_um``, ``driver_n_msb_um``), and B8 to B6 take their share by units. From B5 down the wiring outweighs the units: each of these plates carries 140 to 190 fF, most of it to the plates of the neighbouring groups (Figures on the extracted cell), and a trial that moves two neighbours in opposite directions doubles that coupling. These groups and the dummy, whose plate lies beside B0's, take a floor of 3 um and 1.2 um (``driver_p_floors``, ``driver_n_floors``). The gating of each group, its NAND, its NOR and the inverter of D, has 2 um NMOS and 4 um PMOS (``gating_n_um``, ``gating_p_um``), because DB9 ... DB0 cross to the N side's rows through the field under the cell.

D[k] reaches each P group through a NAND (PMOS gate, with SB) and a NOR (NMOS gate, with SS), and each N group through the same gates from its complement DB[k]. SB and SS are the input gates' own controls, so a driver turns on only after its input gate has turned off. The dummy group's PMOS gate is tied to VDD on the P side and its NMOS gate to VSS on the N side, so the P dummy goes to VREFN and the N dummy to VREFP once SAMPLE falls. In each NAND and NOR, the inner node of the series stack is held at its rail by a 0.33 um device while SAMPLE is high. Without it the node floated whenever the stack was off, and in the study's run of commit 092abb3 the falling edge of SB pushed it 0.14 V below VSS at tt.

The input gates turn on slowly and off fast. SB falls through a 4 um NMOS and rises through 16 um of PMOS, and SS rises through a 4 um PMOS and falls through 8 um of NMOS (``soft_w_um``, ``buffer_n_um``, ``buffer_p_um``). The study's 2 um suited the schematic, where SS reached 90 % of VDD 2.2 ns after SAMPLE rose at ss_cold; the extracted SS and SB carry about 310 fF of wiring each (sign-off run of commit 9a0b5c4), and 4 um gives back most of that time. Gates that turn on at full strength move the bottom plates faster than the VCM switch can carry the array's charge, so the top plates swing by much of the step. In the study's variant with 8 um on both edges (``hard_start``), the P dummy's plate was pushed below VSS as the window opened, and its PMOS driver saw 1.22 VDD at ss_cold.

Top-plate switch
~~~~~~~~~~~~~~~~

Each top plate goes to VCM through one 8 um / 0.13 um sg13_lv_nmos, and both gates are the node BG of one bootstrap circuit (``top_switch = "boosted"``, ``vcm_w_um``). While SAMPLE_TOP is low, BG sits at VSS through an NMOS cascode whose upper gate is on VDD, and the bootstrap capacitor CBOOST charges to VDD between BT and BB. While SAMPLE_TOP is high, BYDN pulls the gate of BPASS down to BB, BPASS puts BT on BG, BBV lifts BB to VCM as BG rises, and BG settles near VCM + 0.8 VDD. On the schematic of the study (6 um switch, 10 um capacitor) BG reached VCM + 0.79 VDD at ss_cold and the switch had 311 Ohm, against 81 Ohm for the plan's 10 um device with its gate at the full VCM + VDD (``cdac_hand.py`` at commit f45c446). In the first extraction (commit 1ed2b44) BG, BT and BB carried 43, 28 and 44 fF of wiring, which the 10 um capacitor could not lift, so the capacitor is now 16 um and the bootstrap's devices 2 um (Sizes after extraction).

.. list-table:: Bootstrap devices
   :header-rows: 1

   * - Device
     - Size
     - Role
   * - CBOOST
     - cap_cmim 16 um x 16 um, about 390 fF (``boost_cap_um``)
     - the bootstrap capacitor, BT over BB
   * - CANCHOR
     - cap_cmim 8 um x 8 um, BB to VSS (``anchor_cap_um``)
     - holds BB while BT first charges BG; with a 1.15 um capacitor (``small_anchor``) both plates fell below VSS and BYDN saw 1.28 VDD at ss_cold
   * - BCHG, BPASS
     - PMOS 2 um, n-well on BT (``boost_w_um``)
     - charge BT from VDD while BG is low; pass BT to BG while SAMPLE_TOP is high
   * - BYUP
     - PMOS 2 um / 0.5 um, n-well on BT (``keeper_l_um``)
     - keeps BPASS off while BG is low; long, so that BYDN overcomes it at once
   * - BYDN, BBV, BBS
     - NMOS 2 um
     - gate of BPASS to BB; BB to VCM; BB to VSS
   * - BOFF_C, BOFF
     - NMOS 2 um (``cascode_w_um``) and 2 um
     - BG to VSS; the upper gate on VDD keeps BOFF_C within VDD from drain to source

The bootstrap is shared by both sides, because both switches have their source on VCM. The ``tg`` and ``stacked`` choices of ``top_switch`` are the other candidates of the study: a transmission gate on SAMPLE_TOP and its complement, and two boosted NMOS in series.

Layout
------

.. image:: cdac_floorplan.png
   :alt: floorplan of the cdac cell

The picture is made from the GDS by ``doc/floorplan.py``:

.. code-block:: sh

   .venv/bin/python doc/floorplan.py build/gds/cdac.gds doc/cdac_floorplan.png

Each array stands over a column of three ringed rows that hold its own side's groups. The driver PMOS sit at the bottom in an ntap ring on VREFP, the NMOS row above them holds the input gates' NMOS, the driver NMOS and the gating NMOS in a ptap ring, and the PMOS row on top holds the input gates' PMOS and the gating PMOS in an ntap ring on VDD. The ptap row keeps the two n-wells of different nets apart, because the p-well between them must be 1.8 um wide (NW.b1) and the rows stand 1.5 um apart. Within a row the fingers of one group stand together, the MSB group first, with a dummy finger on the row's body at each end. The N side is drawn with its rows right of the bottom plates' spines, and the P side is its mirror image, so the two arrays and their columns are mirror images about the cell's centre line, with both arrays at one height.

The shared column stands in the 45 um gap between the two sides. From the bottom it holds the anchor and bootstrap capacitors, the bootstrap PMOS in their own ntap ring on BT, the shared NMOS and PMOS rows (the input gates' controls, the inverters of D9 ... D0 and the bootstrap's NMOS), and at the top the row of the two VCM switches. The P switch stands left of the N one with four dummies between them, and the N switch is drawn with source and drain swapped, so the row is a mirror image about its middle. The gap above the shared column, between the two arrays, carries the top plates' routes to the comparator in the core (SAR core, Top-plate routes).

Every net that leaves a row runs on a Metal4 spine, one vertical wire at one x through the whole column, with a Via3 on each of the net's buses. A row's Metal3 buses span only their net's terminals and its spine, so buses that do not overlap share a track. Each spine stands on the free track nearest the middle of its net's terminals. The bottom plates' spines stand left of the rows, under the array's bus pins, and rise to the array's buses. The cell's ports, and SS, SB and DB9 ... DB0, which join the columns, run down their spines to a field of Metal3 lines under the cell, where the ports are pinned at the left edge. The inputs and references, VINP, VINN, VCM, VREFP and VREFN, take no line of the field: each has a TopMetal1 strap 4 um wide under it, pinned at the left edge, and a Metal5 riser 2 um wide over each of its spines, stitched to the spine at every bus (SAR core, Feeds). Each array's ring reaches VSS by a Metal4 drop from its lower Metal5 side, between the last column of units and the corner.

Each top plate leaves its sheet through a TopVia2 1 um inside the sheet's inner edge, crosses its ring on a 2 um TopMetal2 wire and comes down a via stack to its spine, which runs straight to its switch. The two routes are mirror images, 4.5 um apart at the centre line, and no other spine comes within three tracks of either. The first layouts ran both top plates through the channel of a shared stack, beside its control nets. The extraction of commit c699e47 then gave TOPP 5 fF to STB and TOPN 9 fF to D0, and in the first sign-off run (commit 1ed2b44) the mid-scale step was off by about 1 LSB even at tt and ff_cold, where the switches were strong. With the switches' own row and spines the two plates carry 263.3 fF and 263.4 fF of wiring in the extraction of commit 9a0b5c4. Since the arrays' sheets reach out over their rings' Metal5 (Capacitor array, Wiring onto the top plates), they carry 301.5 fF and 301.6 fF in that of commit e5a27ad, 35 fF of the 38 fF more to VSS, and still at most 0.43 fF (TOPN to BG) to any control net.

.. list-table:: Area of the cell of commit 12e9231, from its LEF and the drawn geometry
   :header-rows: 1

   * - Part
     - Size
     - Area
   * - cdac
     - 254.80 um x 208.28 um
     - 53,068 um2
   * - the two arrays with their rings
     - 96.65 um x 100.94 um each
     - 19,512 um2
   * - each side under its array: the rows, the bottom plates' spines left of them and the buses, from the field up to the array
     - 104.40 um x 78.73 um each
     - 16,439 um2
   * - shared column
     - 25.00 um x 101.96 um
     - 2,549 um2
   * - field of port lines under the cell, with the feeds' TopMetal1 straps
     - 254.80 um x 28.56 um
     - 7,277 um2

The arrays take 37 % of the cell and the two sides under them 31 %. The rows add 79 um under arrays 101 um tall, far more than the narrow strip the plan hoped for. Most of their height is the input gates' 10 um fingers and the Metal3 bus fields of the bottom plates, whose eleven buses all run to the spines at the left. The first layout, of commit 9a0b5c4, was 255.80 um x 197.36 um, 50,485 um2, and the arrays' new centre columns took 0.5 um off each array both ways; the cell of commit e5a27ad was 254.80 um x 196.86 um, 50,160 um2, before the feeds' straps added 11.4 um under the field.

Benches
-------

Both benches now run on the extracted ``sar_core``, with the comparator clocked in ``hold`` and the feeds' resistance in series with the sources (SAR core, Benches on the core); the figures of this section are those of the ``cdac`` cell, from the runs that they name. Both benches drive the CDAC as the plan's timing does: SAMPLE and SAMPLE_TOP rise together 3 ns into the run, and the window lasts two 7.69 ns cycles, with SAMPLE_TOP falling 0.3 ns before SAMPLE. Each input has 50 Ohm in series, and VREFP, VREFN and VCM have 10 Ohm each. VREFP is the corner's VDD. Before the window, every bottom plate holds the level that the previous conversion of the opposite full scale left.

``settle`` (``benches/settle.sp``) runs two steps, each from the levels of code 0: to positive full scale and to mid-scale. The charge on each side is the sum over its groups of the units times the voltage from top plate to bottom plate, read when SAMPLE starts to fall. By then the top plates are isolated, so the charge no longer changes. An operating point with both switches on gives the settled value. The bootstrapped gate has no DC level, so there the top plates are taken at VCM, where the on switch holds them with no current. ``error_lsb`` is the worse of the two differential charge errors, in LSB of 2 VREFP / 1024.

``hold`` (``benches/hold.sp``) samples a full-scale input of either sign, takes D to the first trial's pattern in the window's second cycle, runs the ten trials of code 1023 or code 0, and returns D to the first trial's pattern for an eleventh cycle. The differential top-plate voltage is read in the middle of the first trial and of the return, where the comparator decides. Between the two reads every trial's plate levels stand for one cycle, so the change is the charge that leaked over the conversion. ``drift_lsb`` is the worse sign.

Both decks write their waveforms, and their post script ``python -m rusca.bench.device_voltage`` reads every transistor of the cell from the run's netlist and prints ``vmax_ratio``, the largest gate-source, gate-drain or drain-source voltage of any of them at any time, over the corner's VDD. Our rows ``device_voltage`` (hold) and ``device_voltage_sampling`` (settle) in ``signoff/sar_core.toml`` hold it to 1.1, because ``signoff`` judges no voltage across devices and BG sits above VDD.

Sizes after extraction
----------------------

The study's sizes did not survive extraction. The first ``signoff run signoff/sar_core.toml`` on the extracted cell (commit 1ed2b44, the study's sizes) gave 496 LSB of settling error at ss_cold. At the slow corners BG no longer rose far enough to turn on the switch of the plate that the step had pushed above VCM, because BG, BT and BB now carried 43, 28 and 44 fF of wiring against the 10 um capacitor's 150 fF. The P plate then stayed near 1.6 V through the window while the N plate settled. At every corner the mid-scale step was also off by about 1 LSB, from the top plates' coupling to STB and D0 in the shared channel (Layout).

The top-plate switches then got their own row and spines, and the sizes were searched with ``signoff sim signoff/sar_core.toml settle`` at ss_cold and ss_hot on the extracted cell of commit 4a266e8, one variant at a time, each built with ``blocks.cdac(g, array=array, **changes).write("build")``. ss_cold is the corner that binds.

.. list-table:: settle.error_lsb on the extracted cell of commit 4a266e8
   :header-rows: 1

   * - Variant (changes from the study's sizes)
     - ss_cold
     - ss_hot
   * - none
     - 531
     - 277
   * - 14 um capacitor
     - 75.4
     - 1.57
   * - 16 um capacitor
     - 2.08
     - 0.115
   * - 16 um capacitor, 4 um soft start
     - 1.88
     - 0.112
   * - the same, 2 um bootstrap devices
     - 1.02
     - 0.059
   * - the same, 3 um bootstrap devices
     - 1.02
     - 0.070
   * - 16 um, 4 um soft start, 2 um bootstrap, 8 um VCM switch
     - 0.494
     - 0.024
   * - 16 um, 4 um soft start, 2 um bootstrap, 6 um floor for B5
     - 0.916
     - 0.059
   * - the same with an 8 um VCM switch
     - 0.417
     - 0.024
   * - the same with an 80 um MSB input gate: the chosen sizes
     - 0.272
     - 0.024

With the 16 um capacitor BG reached 1.44 V at ss_cold, VCM + 0.78 VDD, as it did on the schematic with 10 um. The waveforms of the slower variants showed where the rest of the time went. SS and the bootstrap reached their levels about 3 ns later than on the schematic, and B5, whose 4.4 um gate had the largest time constant of any group, was the last group to settle. The 8 um switch settles faster and leaks more. In hold at ff_hot the 8 um variant with the B5 floor drifted 0.269 LSB, inside the row, so it stays. On its schematic the variant with the 16 um capacitor and the 4 um soft start gave 0.038 LSB at ss_cold (``signoff sim ... --schematic``), against 1.88 LSB extracted, so the schematic alone could not have found these sizes.

Figures on the extracted cell
-----------------------------

``signoff run signoff/sar_core.toml`` of commit e5a27ad ran both benches on the extracted cell at the seven corners, with the chosen sizes. Beside each figure stands the study's schematic figure of commit f45c446, which had the study's sizes (6 um switch, 10 um capacitor, 70 um MSB gate). The figures come from the run's ``spec/values.csv``.

.. list-table:: settling, hold drift and device voltages, extracted (schematic of the study)
   :header-rows: 1

   * - Corner
     - settle.error_lsb
     - hold.drift_lsb
     - hold.vmax_ratio
     - settle.vmax_ratio
   * - tt
     - 0.0519 (0.00447)
     - 0.00256 (0.000853)
     - 1.227 (1.11)
     - 1.098 (1.11)
   * - ss_hot
     - 0.0238 (0.00996)
     - 0.0204 (0.000948)
     - 1.321 (1.16)
     - 1.105 (1.16)
   * - ss_cold
     - 0.308 (0.339)
     - 0.0237 (0.000474)
     - 1.331 (1.16)
     - 1.104 (1.11)
   * - ff_cold
     - 0.0799 (0.00423)
     - 0.000776 (0.00892)
     - 1.200 (1.09)
     - 1.071 (1.07)
   * - ff_hot
     - 0.0680 (0.00469)
     - 0.206 (0.285)
     - 1.221 (1.12)
     - 1.074 (1.12)
   * - sf
     - 0.0491 (0.00358)
     - 0.00256 (0.00128)
     - 1.209 (1.14)
     - 1.093 (1.14)
   * - fs
     - 0.0541 (0.00554)
     - 0.00213 (0.00128)
     - 1.241 (1.11)
     - 1.102 (1.08)

Both binding rows hold at every corner, settling with 38 % of its 0.5 LSB to spare at ss_cold and hold drift with 59 % at ff_hot. The first layout, in the run of commit 9a0b5c4, gave 0.295 LSB and 0.270 LSB there. Today's top plates carry 38 fF more, 35 fF of it to VSS (Layout), which we expect to slow the settling a little and to spread the same leakage over more charge, but we have not run anything that separates these. At the other corners the settle error is about ten times the schematic's, but under 0.08 LSB; we have not traced where that residue comes from. Both of our device voltage rows are missed (Device voltages).

.. list-table:: Wiring capacitance of the extracted cell, sign-off run of commit e5a27ad, in fF (``benches/study/wiring.py``)
   :header-rows: 1

   * - Net
     - Total
     - To its top plate
     - To VSS
   * - TOPP, TOPN
     - 301.5, 301.6
     -
     - 63.3, 63.0
   * - BP9
     - 837.4
     - 117.89
     - 90.5
   * - BP8
     - 469.9
     - 58.87
     - 25.9
   * - BP7
     - 281.2
     - 29.44
     - 13.9
   * - BP6
     - 187.3
     - 14.72
     - 7.9
   * - BP5
     - 141.4
     - 7.49
     - 4.7
   * - BP4
     - 176.1
     - 3.85
     - 11.5
   * - BP3
     - 190.4
     - 1.87
     - 4.0
   * - BP2
     - 190.0
     - 0.95
     - 3.8
   * - BP1
     - 177.9
     - 0.47
     - 4.4
   * - BP0
     - 150.0
     - 0.26
     - 7.5
   * - BPD
     - 86.0
     - 0.23
     - 8.4

The N side's nets are within 0.4 fF of the P side's. Each top plate carries 302 fF of wiring, 63 fF of it to VSS, most of that where the sheet reaches over its ring, and most of the rest to the bottom plates of its own array, where the sheet passes over their Metal5. That part adds to each group's weight exactly as a unit does, so it must follow the units' proportion far more closely than a matching budget of 1 % suggests, because one LSB is 0.1 % of the MSB. It is 0.2300 to 0.2303 fF a unit for B9 down to B6 and between 0.23 and 0.26 fF for the smaller groups. In the first layout (commit 9a0b5c4) it was 0.2251 fF a unit for B9 against 0.2280 fF for B8 to B6, and 0.33 fF for B1, B0 and the dummy, which cost the DNL almost one LSB (Linearity). Most of a bottom plate's wiring is to the plates of the neighbouring groups, whose Metal5 strips run 0.25 um apart; BP9 has 298 fF to BP8. While all groups move together, as in the sampling window, that costs nothing, but a trial that moves one group kicks its neighbours through it (Device voltages).

Linearity
---------

The ``dnl`` bench is a command, ``python -m rusca.bench.dnl``, that ``signoff`` runs on the extracted cell for each of the 40 mismatch samples of the rows ``dnl`` and ``inl``. ``rusca.bench.weights`` reads every capacitor of ``$SIGNOFF_NETLIST``. The cap_cmim units on a top plate keep their bottom-plate net, and each is scaled by the kit's mismatch, a Gaussian with the sigma of the kit's mismatch card (1 % over the square root of the unit's area in um^2), drawn from ``$SIGNOFF_SEED`` by numpy's legacy ``RandomState``, whose stream is frozen, so a sample has the same weights on every machine. The extracted wiring capacitors are added as they stand. Once sampling ends both top plates float and every other net is driven, so a step on any driven net moves each plate by a gain that the capacitances alone fix, with the coupling between the two plates included. ``rusca.bench.sar_loop`` then runs the switching sequence on those gains with an ideal comparator, over a ramp of 64 points an LSB from 4 LSB below to 4 LSB above full scale, and takes the code edges, the DNL and the INL with an endpoint fit. Its tables of weights and codes stay in each sample's run folder.

Our first run of the solver and the loop, on the netlist that the sign-off run of commit 9a0b5c4 extracted and with the same 40 seeds, gave a worst DNL of 0.89 LSB on average over the sets and 1.00 LSB at worst, and the nominal weights alone put code 511 at -0.91 LSB. The array's wiring was the cause, not the units: the outer columns, which are all B9's, had less wiring onto the top plate a unit than the inner ones, and the tracks of B1, B0 and BD had far more (Capacitor array, Wiring onto the top plates). With the array's sheet and ring frame out to the outer plates, and the centre columns' order changed, the rest of the array is 0.10 LSB heavier than the MSB on each side.

.. image:: cdac_linearity.png
   :alt: histograms of the worst DNL and INL of the 40 sets

The histograms and the figures below are made from the run folders by ``doc/linearity.py``:

.. code-block:: sh

   .venv/bin/python doc/linearity.py build/signoff/sar_core/spec doc/cdac_linearity.png

.. list-table:: Linearity of the extracted cell over 40 mismatch sets, ``signoff run signoff/sar_core.toml`` of commit e5a27ad
   :header-rows: 1

   * - Figure
     - Value
   * - worst \|DNL\| of all sets (row ``dnl``, at most 0.8 LSB)
     - 0.516 LSB (sample 16), 0.279 LSB on average
   * - worst \|INL\| of all sets (row ``inl``, at most 1.0 LSB)
     - 0.337 LSB (sample 26), 0.211 LSB on average
   * - DNL at code 511, mean and sigma over the sets
     - -0.092 LSB, 0.206 LSB
   * - DNL at codes 255 and 767, mean and sigma
     - -0.172 LSB and 0.113 LSB at 255, -0.171 LSB and 0.114 LSB at 767
   * - hand estimate of the sigma at code 511
     - 0.178 LSB, or 0.197 LSB without the wiring
   * - nominal weights: MSB minus the rest of its side
     - -0.105 LSB on each side
   * - nominal weights: worst DNL and INL
     - -0.172 LSB at code 319, -0.156 LSB at code 960

The hand estimate follows the plan. A unit of 1.15 um has 0.87 % of sigma, the transition at code 511 compares 1023 units on each side, and the two sides average, so the sigma is 0.87 % times the square root of 1023 / 2, 0.197 LSB. The wiring onto the top plate does not vary and is 9.6 % of a unit's weight, which brings it to 0.178 LSB. The 40 sets gave 0.206 LSB at that code, 16 % above the estimate, which is within what 40 samples can tell (their sigma scatters by about 11 %). The nominal weights put code 511 at -0.09 LSB and the carries of B6 to B8 at about -0.17 LSB, because the centre columns' tracks still add a little to the small groups (Capacitor array, Wiring onto the top plates). With that the worst set stays at 0.52 LSB, 0.28 LSB inside the row.

The fault ``msb_unit_missing`` builds the array with 511 units in the MSB group, and its empty site becomes a dummy in layout and schematic alike. Its build passed DRC, LVS and extraction in a scratch ``signoff run --only drc,lvs,pex`` of the patched tree of commit e5a27ad, and in ``signoff run signoff/sar_core.toml`` of commit e5a27ad the row ``dnl`` caught it with a worst \|DNL\| of 1 LSB; the 40 sets gave 0.61 to 1 LSB, 37 of them outside the row.

The solver and the loop have their own tests. ``tests/test_weights.py`` holds the gains of a small two-sided array of ours (``tests/cases/weights/array3.spice``) to an ngspice AC analysis of the same netlist within 1 %, the cross gains through the plates' coupling included, and the draw's sigma over 200 units to the sigma of 200 instances of the kit's cap_cmim in one ngspice mismatch run within 15 %, at the 1.15 um unit and at a 7 um unit, where the kit gives 0.87 % and 0.143 %. ``tests/test_sar_loop.py`` checks the plan's cases against hand calculations written in the test. With both MSB groups at 511 units, code 511 is missing (DNL -1 at 511, +0.001 at 512). With both second MSB groups at 255, codes 255 and 767 are missing and code 511 is two units wide. With only the P side's MSB short, the DNL at 511 is -0.5.

Each sample takes about 0.4 s of CPU time, so the 40 take about 0.3 core-minutes. We timed one sample of the run above with ``time``. In the run of commit b476f24 the command still loaded laygo2 through ``rusca.sizing`` and numpy with its default threads, and took 2.8 s a sample.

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

The study therefore chose one 6 um boosted NMOS a side with the plan's input gates and no equaliser: 0.339 LSB at ss_cold for settling and 0.285 LSB at ff_hot for hold drift. The extracted cell moved these sizes later (Sizes after extraction). An equaliser was not tried, because the single switch already leaves 30 % of the hold row and an equaliser's leakage in the first trial moves charge between the two plates directly.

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

The rows ``device_voltage`` (hold) and ``device_voltage_sampling`` (settle) are our own. ``signoff`` runs both decks, runs our post script ``rusca.bench.device_voltage`` on their waveforms and holds its figure to the rows' 1.1 VDD at every corner, as it does any other row. Both rows are missed on the extracted cell, so they stand open in ``signoff/pending`` with their figures. The worst devices in the sign-off run of commit 9a0b5c4, as the post script named them, were the same in that of commit e5a27ad, where the hold figure at ff_hot was 1.221 VDD:

.. list-table::
   :header-rows: 1

   * - Bench
     - Worst
     - Device
   * - hold
     - 1.331 VDD at ss_cold
     - the PMOS of the N side's NAND of group 3, gate DB3 to source VDD, 0.1 ns after D8 ... D0 fall in the window's second cycle
   * - hold
     - 1.238 VDD at ff_hot
     - the P dummy group's input PMOS, gate SB to source BPD, at the return to the first trial's pattern
   * - settle
     - 1.105 VDD at ss_hot
     - the bootstrap's BPASS, from BT to BG, as the window opens

The hold figure is over 1.2 VDD at every corner, against 1.11 to 1.16 on the study's schematic, and two couplings of the layout cause it. When D8 ... D0 fall together, DB3 dips to -0.33 V at ss_cold before its 1 um inverter turns round (``hold_2.raw`` of that run, 10.79 ns): the D and DB lines run side by side across the whole field under the cell. At the return to the first trial's pattern, nine groups fall to VREFN at once and TOPP falls by 0.6 V. The P dummy's plate, which only a 0.33 um NMOS holds at VREFN, follows its neighbours and its own unit down to -0.31 V at ff_hot. The inverters of D now have 2 um NMOS, and the dummy and the small groups 1.2 um NMOS drivers (Circuit). On the core the post script now names the comparator's devices as the worst in hold at five corners, and the CDAC's at ss_hot and fs, 1.181 and 1.191 VDD (SAR core, Benches on the core). Shielding the D and DB lines in the field is left for later. The settle figure is BPASS from BT to BG, 1.19 V at ss_hot as the window opens, which we have not traced further.

On the study's schematic, three effects already held the design above 1.1 VDD. As the window opens, the bottom plates move faster than the switch can hold the top plates at VCM, and the low plate's dip adds to BG's lift above VCM across the switch's gate and drain. The soft edges of the input gates are a trade. With full-strength edges (``hard_start``) the settle runs stayed within 1.10 VDD and settled to 0.277 LSB at ss_cold, but the hold runs reached 1.22 VDD there, because the P dummy's plate was pushed below VSS as the window opened. And when a trial switches many groups at once, the 10 Ohm of VREFN lets it bounce.

Functional test
---------------

``tests/test_cdac_function.py`` runs a CDAC built on the 4-bit array at tt, one instance for each of the codes 0, 7, 8 and 15, with the settle bench's timing and sources. After sampling an input in the middle of its code, D steps through the four trials of the switching sequence from a table (``tests/cases/cdac/trials.csv``). At the end of every trial the differential top-plate voltage must be within 5 % of the trial's bit weight from the ideal DAC, and on the side of zero that keeps or drops the bit as the table says. The same voltages checked as if P and N were swapped, or against the complemented table, must fail. The VCM switch is 0.5 um there, because the 10-bit array's 8 um switch adds several femtofarads to a 35 fF top plate. With the default switch the levels fall short of the ideal by more than 5 %, and that case stays in the test as a listed miss.

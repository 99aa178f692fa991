SAR core
========

The analog core of the 10-bit SAR ADC is the CDAC and the comparator drawn as one cell, ``sar_core``. ``rusca.blocks.sar_core`` builds it on the 10-bit ``cap_array`` of the README example:

.. code-block:: python

   from rusca import tech, prims, blocks
   g = tech.grids("sg13g2")
   cdac = prims.cap_array(g, bits=10, placement="common_centroid", dummy_ring=True)
   blocks.sar_core(g, cdac=cdac, comp="preamp_latch").write("build/sar_core")

It builds ``blocks.cdac`` on the array and ``blocks.comparator``, and ``write()`` gives the core's GDS, SPICE and LEF. The comparator kind ``preamp_latch`` is the comparator of the Comparator notes, and the only kind the core knows; any other kind is refused with the list of known kinds, and so is an array of other than 10 bits. The core's netlist holds the CDAC's devices as they stand and one instance of the comparator's cell, whose positive input takes the N array's top plate TOPN and whose negative input the P plate TOPP (the plan's Switching sequence). ``signoff`` reads the comparator's subcircuit from its own cell, so LVS of the core holds the comparator that its benches ran on.

Ports
-----

The LEF gives each pin its direction and use, because the SAR logic of the next release will be placed against it.

.. list-table::
   :header-rows: 1

   * - Port
     - LEF
     - Layer, at the left edge
     - Description
   * - VDD, VSS
     - INOUT POWER, INOUT GROUND
     - Metal3
     - 1.2 V and ground
   * - VREFP, VREFN
     - INPUT ANALOG
     - TopMetal1, 4 um
     - DAC references; VREFP also biases the drivers' n-wells
   * - VCM
     - INPUT ANALOG
     - TopMetal1, 4 um
     - 0.6 V for the top plates while sampling
   * - VINP, VINN
     - INPUT ANALOG
     - TopMetal1, 4 um
     - differential input
   * - IBIAS
     - INPUT ANALOG
     - Metal3
     - 10 uA into the comparator's mirror
   * - SAMPLE, SAMPLE_TOP, CLK_COMP, D9 ... D0
     - INPUT SIGNAL
     - Metal3
     - sampling switches, top-plate switches, comparator clock, bit trial levels
   * - COMP, COMPB
     - OUTPUT SIGNAL
     - Metal3
     - the comparator's SR latch outputs

A conversion takes 13 cycles of 7.69 ns. SAMPLE and SAMPLE_TOP are high for cycles 1 and 2, SAMPLE_TOP falls 0.3 ns before SAMPLE, and D holds the first trial's pattern (D9 high, the rest low) from cycle 2 to the sampling instant. In cycles 3 to 12, D changes when CLK_COMP falls and CLK_COMP is high in the second half, so the DAC settles in the 3.85 ns low half and the comparator decides in the high half. In cycle 13 CLK_COMP stays low while the SAR logic latches the code. This is the timing that the core's benches drive. In the sign-off run of commit 0919de6, with D and CLK_COMP through like buffers, every trial was within 0.027 LSB of its settled value when CLK_COMP rose (Trial settling), and the comparator decided in at most 2.46 ns of its 3.85 ns, at ss_cold (Comparator, Decision time). SAR logic that changes D later in the cycle leaves the DAC less than the low half, and no bench has run such timing.

Floorplan
---------

.. image:: sar_core_floorplan.png
   :alt: floorplan of the sar_core cell

The picture is made from the GDS by ``doc/floorplan.py``:

.. code-block:: sh

   .venv/bin/python doc/floorplan.py build/gds/sar_core.gds doc/sar_core_floorplan.png

The CDAC cell's shapes stand as they are drawn for the ``cdac`` cell, at the core's origin. The comparator's cell is placed whole, as an instance, mirrored about the x axis (MX) so that its input pair comes to the top, next to the height of the top-plate exits, and its ports to the bottom left. It stands 3 um left of the P array's rows and its highest shape is level with their lowest, so that the lines of the field below both cells pass under it. The comparator is not restacked: a comparator drawn again for the core would be a layout that ``comp_noise``, ``comp_delay`` and ``comp_offset`` never ran on (design review R20).

Every pin is at the core's left edge, where the SAR logic will sit. The CDAC's Metal3 lines of the field run on under the comparator to that edge. Each of the comparator's own ports (VDD, VSS, IBIAS, CLK_COMP, COMP, COMPB) leaves its Metal4 track on Metal3 at the stub nearest the field, runs left past the comparator's tracks to a Metal4 track of its own beside the comparator, and goes down it to a line of the field, VDD and VSS to the CDAC's own lines. So the digital inputs enter and COMP and COMPB leave on the one edge, and VDD and VSS reach every ring of both cells.

The inputs and the references reach the switches on TopMetal1 (Feeds, below). No transistor is added by the core, so every transistor stands in the ring that its cell drew; the ``enclosure`` command bench runs on the core's GDS.

Top-plate routes
~~~~~~~~~~~~~~~~

The CDAC's top plates leave their arrays on TopMetal2 and meet at the centre of the cell, TOPP's exit at x = -2.25 um and TOPN's at +2.25 um. From there each route rises on TopMetal2 up the gap between the arrays, runs left over the P array on one of two tracks 10 um apart, the inner one 2 um above the CDAC's highest shape, comes down over the right part of the comparator, where it has no rows, and goes on Metal5 over the comparator's input pair to the upper ends of the comparator's input tracks, where a Via4 lands it. TOPN ends on INP and TOPP on INN. The two routes swap tracks 65 % of the way from the exits to the descents: the P route jogs up from the inner track to the outer one, and the N route passes under the jog on TopMetal1. The P route dips onto TopMetal1 for the same 20 um further on and comes down 6.4 um left of the N route, which makes the two as long on TopMetal2, and a Metal5 detour on its approach to the comparator makes them as long on Metal5, so both routes are 248.56 um of TopMetal2, 20 um of TopMetal1 and 43.5 um of Metal5, and take TopMetal2, TopMetal1, TopMetal2, Metal5 and Via4 in that order. No digital net runs under or beside them: the TopMetal2 runs over the empty field above the arrays and over the comparator's tail mirror, and the Metal5 over its input pair, between tracks of VSS and the preamplifier's own nets; ``tests/test_sar_core.py`` holds that no shape of a digital net overlaps them.

The swap is where it is because of extraction, not symmetry of the drawing. The first routes kept each to one track and made up the outer route's extra length with a TopMetal2 detour on the P route's rise. Extracted without the comparator (``benches/study/routes.py`` and ``benches/study/routes.toml``), the N route then carried 23.27 fF and the P route 22.28 fF, 4.3 % apart. A run of Magic with each piece of the routes labelled as a net of its own showed why: open field costs a 2 um TopMetal2 wire 0.069 fF an um, the detour ran over the P array's own exit strip and cost 0.036 fF an um, and the inner track, 2 um over the array's edge, 0.074 fF an um. With the swap at 35, 50, 65 and 80 % of the way, the two routes were 2.8 %, 1.4 %, 0.06 % and -1.0 % apart.

.. list-table:: Wiring capacitance of the top plates, fF, from the extraction of commit 12e9231
   :header-rows: 1

   * - Net
     - cdac cell
     - core less the comparator
     - route (difference)
     - whole core
   * - TOPP
     - 304.47
     - 329.58
     - 25.11
     - 336.83
   * - TOPN
     - 304.62
     - 329.75
     - 25.13
     - 335.81

The routes differ by 0.015 fF, 0.06 %. The core less the comparator was extracted by ``signoff run benches/study/routes.toml --only lvs,pex`` after ``benches/study/routes.py``, the whole core and the cdac cell in the sign-off run. Each route couples 6.5 fF to the other, mostly where the two descents stand 4.4 um apart over the comparator, and that coupling is the same on both sides, so it only loads the difference. In the whole core TOPP carries 1.01 fF more than TOPN. That is the comparator cell's own: extracted alone, its INN carries 6.96 fF and its INP 5.73 fF, 3.02 fF and 1.55 fF of it to VSS, and the comparator's offset bench runs on that cell.

Area
~~~~

.. list-table:: Boxes from the sign-off run of commit 12e9231
   :header-rows: 1

   * - Cell or part
     - Size
     - Area
   * - sar_core
     - 321.57 um x 222.23 um
     - 71,462 um2
   * - cdac
     - 254.80 um x 208.28 um
     - 53,068 um2
   * - comparator
     - 59.81 um x 157.26 um
     - 9,406 um2
   * - the parts' boxes together
     -
     - 62,475 um2
   * - the strip left of the CDAC: the comparator, 3 um to the CDAC and its ports' tracks
     - 66.77 um x 222.23 um
     - 14,838 um2
   * - the strip over the CDAC for the top-plate routes
     - 254.80 um x 14.00 um
     - 3,567 um2

The core's box is 14 % over the parts' own, and meets the 80,000 um2 row with 11 % to spare. The stretch row of 50,000 um2 is missed; the CDAC alone is over it. The plan expected about 40,000 um2, against 29,000 um2 for the parts, with the switch and driver slices beside the arrays. In our CDAC the rows stand under the arrays and take 79 um of height (Capacitor DAC, Layout), and the feeds' straps another 11.4 um, so the CDAC alone is 53,068 um2. The comparator column is 157 um tall beside a 222 um core, so its strip holds 5,432 um2 besides the comparator's own box, its ports' tracks and much empty field. Placing the comparator in the gap between the arrays would have stacked it on the shared column, about 100 um and 157 um tall, for a core of about 67,000 um2 by our estimate before the feeds' straps; beside the P array the routes are longer, but the core is smaller and every pin stays on one edge.

Feeds
-----

The core is extracted with capacitance only (design review R17), so the wiring resistance of the five feeds, VINP, VINN, VCM, VREFP and VREFN, is worked out from the drawing and added to the settle and hold benches' source resistors. Each feed runs from its pin on a TopMetal1 strap 4 um wide under the CDAC's field, one strap under another 1.64 um apart, to a Metal5 riser 2 um wide over each of its spines. Three TopVia1 join a strap to a riser. The riser is stitched to the Metal4 spine below it by a Via4 at each of the net's buses and at least every 2 um between them, and at a bus where the next track is free a second Via3 and Via4 come down beside the spine. The VCM riser of the shared column cannot rise over the bootstrap capacitors, whose bottom plates are Metal5, so it leaves its strap on the first track clear of them and steps over to the spine above them on Metal5.

``python -m rusca.feeds`` works each feed's resistance from the core's drawing and the kit's sheet and via resistances, read from the kit's Magic extraction rules (the typical corner, and the high one of ``hrhc``). It turns the net's drawn wires into a network of their axes joined at overlaps and vias, from the pin down to each Via1, where the net reaches a transistor's strip. Three figures come of it. The largest is the least resistance of a single path to the farthest Via1, and shared the part of those paths that all contacts have in common; both ignore parallel metal, so they are upper bounds. Joined is the resistance from the pin to all contacts tied together, a node analysis over every parallel path. Joined is the feed's series resistance when the whole array hangs on it, and the benches add it.

.. list-table:: Feeds of the core, from ``python -m rusca.feeds`` on the tree of commit 0919de6, in Ohm
   :header-rows: 1

   * - Feed
     - Shared, typical
     - Joined, typical
     - Shared, high
     - Joined, high (in the benches)
     - Largest, high
     - Contacts
   * - VINP
     - 4.78
     - 7.75
     - 7.02
     - 13.44
     - 113.00
     - 44
   * - VINN
     - 5.47
     - 8.42
     - 7.82
     - 14.21
     - 113.80
     - 44
   * - VCM
     - 6.58
     - 17.05
     - 9.12
     - 30.87
     - 94.92
     - 3
   * - VREFP
     - 0.69
     - 3.56
     - 0.81
     - 6.55
     - 91.34
     - 44
   * - VREFN
     - 0.48
     - 5.91
     - 0.56
     - 10.51
     - 104.55
     - 24

A hand check of one piece: the first stretch of VINP's strap is 64.77 um of 4 um TopMetal1, 16.2 squares at 0.018 Ohm, 0.29 Ohm, as the table's path gives. Before the straps, the feeds ran on the field's Metal3 lines, 0.2 um wide, and the same tool gave a shared part of 48 to 131 Ohm, from lines up to 278 um long and one Via3 where each line met its drop.

The plan asks each feed to stay under 1 % of the loop's 700 Ohm a side, 7 Ohm. The straps and risers meet that for the shared part at the typical corner, and VREFP and VREFN meet it joined at the typical corner. It is missed joined at the high corner by every feed but VREFP, by VINP and VINN at the typical corner (7.75 and 8.42 Ohm), and by VCM at both (17.05 and 30.87 Ohm, against a VCM switch of 311 Ohm at ss_cold). What is left sits in the rows, not in the feeds' own metal: each bus meets its spine through one Via3 and one Via4, and each finger's strip through one Via2 and one Via1, each 9 Ohm at the typical corner and 20 Ohm at the high one. The largest figures, about 100 Ohm at the high corner, are those cuts and the 0.29 um bus to the farthest finger, in series with that finger alone, whose own resistance is tens of kOhm. VCM reaches only three contacts, the sources of the two VCM switches and of the bootstrap's BBV, each through one strip. More cuts at those places need wider buses and spines in the transistor rows, which this release leaves as they are. The settle and hold benches carry the high corner's joined figures at every corner, and the RC study below gives the settle error with every drawn resistance extracted.

Benches on the core
-------------------

``settle`` and ``hold`` now instantiate ``sar_core`` (Capacitor DAC, Benches, for what they measure), so the comparator's input capacitance and the top-plate routes count. Each source resistor carries its feed's joined resistance at the high corner (Feeds, above). IBIAS takes 10 uA from VDD through 50 Ohm, as in the comparator's own benches, and COMP and COMPB each drive the input of an inverter of the kit's sg13g2_inv_1 size, as the SAR logic will. In ``settle`` CLK_COMP stays low, as it does while the core samples. In ``hold`` CLK_COMP is high in the second half of every trial and of the return cycle, 130 MHz, so the latch's kickback reaches the top plates in every trial, as in a conversion. Both reads are taken 0.1 ns before CLK_COMP rises, in the first trial and in the return, while the comparator is in reset, so the kickback counts through the charge that it leaves on the plates and not through its transient. ``tests/test_benches.py`` checks on a stand-in that a reversible kick of 20 fF (about 5 LSB) does not show at those reads, and that a charge left by each clock does.

.. list-table:: Benches on the extracted core in the sign-off run of commit 0919de6, beside the cdac cell in that of commit e5a27ad
   :header-rows: 1

   * - Row
     - Cell
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
     - sf
     - fs
   * - Settling, LSB (at most 0.5)
     - sar_core
     - 0.065
     - 0.029
     - 0.412
     - 0.098
     - 0.082
     - 0.062
     - 0.068
   * -
     - cdac
     - 0.052
     - 0.024
     - 0.308
     - 0.080
     - 0.068
     - 0.049
     - 0.054
   * - Hold drift, LSB (at most 0.5)
     - sar_core
     - 0.161
     - 0.088
     - 0.137
     - 0.194
     - 0.001
     - 0.153
     - 0.169
   * -
     - cdac
     - 0.003
     - 0.020
     - 0.024
     - 0.001
     - 0.206
     - 0.003
     - 0.002
   * - Trial settling, LSB (our row, at most 0.5)
     - sar_core
     - 0.00025
     - 0.027
     - 0.0086
     - 0.00025
     - 0.00016
     - 0.00032
     - 0.00024
   * - Device voltage in hold, VDD (our row, at most 1.1)
     - sar_core
     - 1.176
     - 1.181
     - 1.209
     - 1.196
     - 1.192
     - 1.175
     - 1.191
   * -
     - cdac
     - 1.227
     - 1.321
     - 1.331
     - 1.200
     - 1.221
     - 1.209
     - 1.241
   * - Device voltage in settle, VDD (our row, at most 1.1)
     - sar_core
     - 1.096
     - 1.103
     - 1.104
     - 1.081
     - 1.066
     - 1.091
     - 1.099
   * -
     - cdac
     - 1.098
     - 1.105
     - 1.104
     - 1.071
     - 1.074
     - 1.093
     - 1.102

Settling holds at every corner, worst 0.412 LSB at ss_cold, which leaves 18 % of the row, less than the 20 % that the sampling study kept (Capacitor DAC, Sampling study). At ss_cold the mid-scale step binds. At the sampling instant both top plates still sit about 1 mV above VCM, and the bottom plates of the groups from B9 to B5 trail their inputs by 1.4 to 1.5 mV on the P side and 1.0 to 1.3 mV on the N side. Read from ``settle_2.raw`` of that run at ss_cold, the difference between the two sides in those five groups gives 0.32 LSB of the error. Hold drift holds too, worst 0.194 LSB at ff_cold. Its make-up has changed. On the cdac cell alone the drift was the off switches' leakage at ff_hot (0.206 LSB). On the core, at every corner but ff_hot, 0.10 to 0.19 LSB comes from the comparator: the bench starts the comparator from its operating point, never clocked, and the latch's clocking walks the preamplifier's tail node from 0.460 V to 0.485 V at tt over the ten trials. The input transistor that is on carries TOPN with it at about 0.019 V a volt. At ff_hot this drift and the leakage cancel. With the clock stopped after the tenth trial the drift went on to 0.37 LSB at 159 ns in a scratch run, so the tail has not settled by the return read. The first conversion after the comparator starts to be clocked is the case that the bench runs; a conversion in a steady stream is not run here.

The device-voltage rows stay open, with the core's figures in ``signoff/pending``: 1.209 VDD in hold and 1.104 VDD in settle, both at ss_cold. The post script judges the comparator's transistors as well, and in hold they are the worst at five corners. At ss_cold it is a PMOS of the SR latch, 1.306 V from its gate on LND to VDD. At tt, sf and ff_cold it is the MOS capacitor on DN, 1.578 V (1.196 VDD) at ff_cold, and at ff_hot an input NMOS, 1.574 V from its gate on TOPN to its drain on DP. Each of these comes 0.14 to 0.18 ns after CLK_COMP falls, as the latch's reset kicks DP and DN above VDD. In the comparator's own benches the input sat at 0.6 V and no post script looked. At ss_hot and fs the worst devices are the CDAC's: the PMOS of the P side's NOR of group 0, 1.275 V (1.181 VDD) from VDD to its inner node as D8 ... D0 fall, and the input PMOS of N group 1, 1.191 VDD from its gate on SB to BN1. In settle the worst device at ss_cold and ss_hot is the bootstrap's BPASS, from BT to BG as the window opens.

``make signoff`` of commit 0919de6 printed 3.7 core-minutes for ``signoff run signoff/prims.toml`` and 117.5 for ``signoff run signoff/sar_core.toml``, in 47.7 minutes of wall time for both, with the unit tests running beside them for their first 15 minutes. That is 121.2 core-minutes, just over the budget of 120 in design review R6, before any conversion bench is built. ``trial_settling`` takes about 45 of them, and the fault ``driver_floors_dropped``, which runs that row's seven corners one after another, took 2053 s of wall time. The checks of the three cells took 42 s of wall time for DRC, 15 s for LVS and 14 s for extraction, as the run's report gives them. Over the seven corners, one run of ``settle`` took about 50 s of CPU time and one of ``hold`` 130 to 165 s, with the extraction that ``signoff sim`` does first (timed with ``time`` on ``signoff sim`` of the first core), so about 6 and 17 core-minutes for the two benches. The antenna check took about 7 s a corner.

Trial settling
~~~~~~~~~~~~~~

The SAR logic changes D when CLK_COMP falls, and the comparator decides when it rises, so the DAC must settle each bit's trial in the low half of a cycle, 3.85 ns. ``trial_settling`` (``benches/trial_settling.sp``) runs one transient for each bit k with the input at that trial's threshold, where the trial's pattern leaves both top plates level. D holds the pattern of the trial before, D[k+1] alone, through the window and cycle 3, and takes D[k] alone when CLK_COMP falls at the end of cycle 3. That is the hardest step of the switching sequence for bit k, because its group rises while the group beside it, twice its size, falls. The MSB's trial starts at the sampling instant instead, from the sampled input. Every digital input is driven from ideal edges through an inverter pair of the kit's sg13g2_buf_2 size, so D and CLK_COMP reach the core with like delays, and the sources, feeds, bias and loads are those of ``hold``.

The read is TOPN - TOPP where CLK_COMP crosses VDD/2 at the core's pin, in cycle 3 for the MSB and in cycle 4 for the others, and the settled value is read at the same phase two cycles later with the pattern held. The comparator is in reset at both reads, so its kick cancels, but any charge that it leaves on the plates in the two clocked half-cycles between them counts as settling error. ``error_lsb`` is the worst bit, and our row ``trial_settling`` holds it to the 0.5 LSB of the sampling row. The fault ``driver_floors_dropped`` takes the drivers of B5 ... B0 and of the dummy down to their share of the MSB's, 0.33 um to 2.125 um, and must fail that row. In the sign-off run of commit 0919de6 it gave 2.04 LSB at ss_cold and missed the row at every corner.

.. list-table:: The two worst trials at each corner in the sign-off run of commit 0919de6, LSB
   :header-rows: 1

   * - Corner
     - Worst
     - Its trial
     - Next worst
   * - tt
     - 0.00025
     - bit 8
     - 0.00025 (bit 9)
   * - ss_hot
     - 0.027
     - bit 3
     - 0.021 (bit 2)
   * - ss_cold
     - 0.0086
     - bit 3
     - 0.0062 (bit 2)
   * - ff_cold
     - 0.00025
     - bit 8
     - 0.00018 (bit 9)
   * - ff_hot
     - 0.00016
     - bit 8
     - 0.00010 (bit 9)
   * - sf
     - 0.00032
     - bit 8
     - 0.00025 (bit 7)
   * - fs
     - 0.00024
     - bit 9
     - 0.00022 (bit 8)

Every trial settles at every corner, worst 0.027 LSB at ss_hot in bit 3's trial. The slow corners bind, and there the small groups' trials, whose drivers have the 3 um and 1.2 um floors (Capacitor DAC, Circuit), are the last to settle. At the other corners no trial is off by more than 0.0004 LSB.

``tests/test_benches.py`` runs the deck on the behavioural stand-in of the core with one group's driver slowed to a known resistance. For B4 at 34.9 kOhm and 35.3 kOhm the figure is 0.4906 and 0.5105 LSB, against 0.4911 and 0.5111 LSB worked by hand from the series loop of the group and the rest of its side, so either side of the limit lands where it should. The tests also take the worse of two slowed groups in both orders, check the read instants with a comparator that draws a known charge while clocked, and make a run without a top plate, or with one bit's run failed, print no figure.

RC study
~~~~~~~~

The core is extracted with capacitance only, and the feeds' resistance is added to the benches (design review R17). ``benches/study/core_rc.toml`` extracts it with resistance too, outside CI, and runs ``settle`` on that netlist at ss_cold with the benches' feed resistors set to zero, since the extraction now holds them:

.. code-block:: sh

   signoff sim benches/study/core_rc.toml settle --corner ss_cold --at rfeed_vinp=0 --at rfeed_vinn=0 \
       --at rfeed_vcm=0 --at rfeed_vrefp=0 --at rfeed_vrefn=0

.. list-table:: Settle error at ss_cold, LSB, on the core of commit 12e9231
   :header-rows: 1

   * - Extraction
     - Full-scale step
     - Mid-scale step
     - Figure
   * - capacitance only, feeds added (``signoff run signoff/sar_core.toml``)
     - 0.074
     - 0.374
     - 0.374
   * - resistance and capacitance, feeds extracted (the study)
     - 0.647
     - 1.126
     - 1.126

With every drawn resistance extracted, the settle error at ss_cold is over the row's 0.5 LSB. The signed-off figure holds, but it leaves out resistance that matters, and the row stands on capacitance-only extraction as the plan chose it. Magic's extraction with resistance took 33.5 s of CPU time for the whole core (``signoff extract benches/study/core_rc.toml sar_core``, timed with ``time`` while other runs shared the machine; 23.3 s on the core before the plates' risers), not the 20 core-minutes that the plan feared. The cost is in the simulation: the study's run of both steps at ss_cold took 17.9 CPU-minutes with its extraction, against about one for the capacitance-only netlist, which holds none of the 8,882 resistors.

``benches/study/rc_diag.py`` finds where the difference sits. It runs the mid-scale step again on the study's netlist with the resistors inside chosen nets set to 1 mOhm:

.. list-table:: Mid-scale step at ss_cold on the RC netlist of commit 12e9231, from ``benches/study/rc_diag.py``
   :header-rows: 1

   * - Resistors at 1 mOhm
     - Resistors
     - Error, LSB
   * - none (the reference)
     - 0
     - 1.116
   * - TOPP and TOPN
     - 82
     - 0.893
   * - VCM
     - 5
     - 0.922
   * - VINP, VINN and the input gates' controls SS and SB
     - 914
     - 1.021

The reference runs the mid-scale step alone from the operating point and gives 1.116 LSB, against 1.126 LSB in the study's run of both steps. The top plates, whose resistance still includes the VCM switches' single drain contacts, and VCM, which reaches the switches' sources through single contacts, each account for about 0.2 LSB; the inputs and their gates' controls for 0.1 LSB. The run with the bottom plates' resistors at 1 mOhm had not finished when these notes were written; on the netlist of the first run, below, that edit took the step from 1.343 to 1.150 LSB.

The first RC run, on the CDAC of commit afa6b78 with the routes as they were before their swap, gave 1.343 LSB for the mid-scale step. The same edits, made by a one-off script before this one was written, pointed at the top plates: with their resistors shorted the step fell to 0.894 LSB, and with those of VCM and the bootstrap's nets as well to 0.710. Each top plate reached its VCM switch through one cut at each layer and a 0.2 um Metal4 spine 30 um long. The CDAC now carries a Metal5 riser 1.3 um wide over each plate's spine, stitched to it at least every 2 um, and a second TopVia1 under each exit; a scratch build of that drawing, extracted the same way, gave 1.155 LSB for the step. Drawing the VCM switch as four 2 um fingers instead of one 8 um finger as well, for more contacts, made it worse in another scratch build (1.791 LSB), and was not kept. What is left is mostly in the transistor rows: every finger's strip reaches its bus through one Via1 and one Via2, and every bus its spine through one Via3, each 9 Ohm, in series with the VCM switches and the input gates. More cuts there need wider strips and buses in the row primitive, which is the next step for this row.

Antenna check
-------------

``signoff`` runs no antenna rules, and the comparator's input gates hang on the long top-plate routes, so ``python -m rusca.checks.antenna`` runs the kit's antenna deck (``antenna.drc`` beside the kit's KLayout DRC deck) on the core's GDS, flat, on one thread, and prints ``violations``, the count of the report's items. It is the command bench ``antenna`` of ``signoff/sar_core.toml``, on cell sar_core, and our row ``antenna`` holds the count to 0. Like the enclosure check it reads ``$SIGNOFF_NETLIST`` and fails unless the GDS holds as many transistors of each kind and as many cap_cmim units, so a run on the wrong layout cannot pass (design review R18). The deck runs flat because in its own deep mode a violation inside a subcell is reported once for the cell, not once for each placement.

In the sign-off run of commit 12e9231 it found 294 NMOS and 254 PMOS fingers and 2314 cap_cmim, as in the netlist, and no violation. The top plates also reach the drains of the VCM switches, a diffusion that the deck's rules count as a diode, so by those rules the comparator's input gates are judged against the limit for protected gates. The digital inputs end only on gates inside the core, so their ratios stand with no diode. ``benches/study/antenna_ratio.py`` adds up their drawn metal on each layer against the area of the gates that they drive, from the core's netlist:

.. code-block:: text

   net          gate um2    Metal1    Metal2    Metal3    Metal4    Metal5 TopMetal1 TopMetal2     sum
   SAMPLE          2.990       0.0       2.2      13.6       5.7       0.0       0.0       0.0    21.5
   SAMPLE_TOP      0.650       0.0      10.7      65.8      26.4       0.0       0.0       0.0   102.9
   CLK_COMP        2.340       0.0       1.1       5.4       9.0       0.0       0.0       0.0    15.4
   D9              1.170       0.0      14.0      38.3      28.0       0.0       0.0       0.0    80.4
   D8              1.170       0.0      14.5      38.5      28.3       0.0       0.0       0.0    81.3
   D7              1.170       0.0      14.4      39.1      28.3       0.0       0.0       0.0    81.7
   D6              1.170       0.0      14.5      39.2      28.7       0.0       0.0       0.0    82.4
   D5              1.170       0.0      15.1      39.3      29.0       0.0       0.0       0.0    83.4
   D4              1.170       0.0      14.9      39.7      28.9       0.0       0.0       0.0    83.5
   D3              1.170       0.0      14.1      40.1      29.2       0.0       0.0       0.0    83.3
   D2              1.170       0.0      15.4      40.5      29.3       0.0       0.0       0.0    85.2
   D1              1.170       0.0      15.4      41.0      29.6       0.0       0.0       0.0    85.9
   D0              1.170       0.0      15.4      41.7      30.0       0.0       0.0       0.0    87.0
   
   ratio of drawn metal area on each layer to gate area, and their sum; the kit's deck allows 200

The deck allows 200. SAMPLE_TOP is the highest, 102.9 summed over its layers, because it drives only the two small gates of its inverter and the bootstrap's BYDN. The study counts each drawn rectangle whole and leaves out the vias' pads, so it is an estimate of the deck's figure, not the deck's own.

``tests/test_antenna.py`` draws its cases in the test: a gate on a 400 um Metal1 wire (ratio 400) gives a violation and a 10 um one none, wires 1 % either side of the limit fall on their sides, and the same long wire with a diffusion on it passes. A netlist with more or fewer transistors or cap_cmim than the GDS, a missing GDS, deck or ``$SIGNOFF_NETLIST``, a deck that fails and a garbled report each fail.

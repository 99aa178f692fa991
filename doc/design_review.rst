Design review
=============

The design reviews of the plan of the SAR core found the faults below. Each finding below gives its failing case, how bad it is, the fix (or why there is none), and what covers it now. Where the part does not exist yet, the row says so and names its row in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - DRC of the cap array with 1.15 um units at 1.8 um: two Metal5 nets cannot both enclose their MIM by MIM.c and keep their spacing, and the ring's TopMetal1 cannot keep TM1.b from the live sheet.
     - blocks sign-off
     - 2.6 um pitch both ways, ring 1.75 um beyond the pitch with its own TopMetal1 1.64 um wide. ``cap_array.geometry`` refuses a pitch or ring gap below what the rules need.
     - DRC of ``cap_array_4b`` and ``cap_array_10b`` in ``signoff run signoff/prims.toml``, no violation in either, and of ``cdac`` and ``sar_core``, which hold two arrays each, in the sign-off run of commit 12e9231.
   * - R2
     - ss_cold, full-scale step, input gates at a tenth of their width: the error only rose from 0.01 to 0.25 LSB, so the narrowed switch went unseen.
     - blocks sign-off
     - The settle bench also steps from code 0 to mid-scale and prints the worse. Input gates are sized at mid-rail, top-plate gates on the common-mode recovery at 0.6 V.
     - The MSB input gate is drawn at the plan's 70 um (``tg_switch_w70_f7``). In ``signoff run signoff/prims.toml`` its worst on-resistance was 1080 Ohm at 0.57 V at ss_cold, within 30 mV of mid-scale, which gives 1.2 ns on its 1.11 pF against the 1.4 kOhm row ``tg_ron``. The unit gate (``tg_switch``, 1 um) gave 184 kOhm at 0.55 V there, so it serves groups of at most two units. The settle bench runs both steps on the extracted CDAC in ``signoff run signoff/sar_core.toml``: in the run of commit 9a0b5c4 the worst was 0.295 LSB at ss_cold, against 0.339 LSB on the schematic of the study of commit f45c446 (Capacitor DAC, Figures on the extracted cell). The fault ``sampling_switch_narrowed`` was caught by ``spec:settling`` in the run of commit 9a0b5c4, with 40.1 LSB at ss_cold. On the extracted core, with the comparator, the routes and the feeds' resistance, the settle bench gave 0.412 LSB at ss_cold in the sign-off run of commit 0919de6, and the fault was caught there with 41.1 LSB (SAR core, Benches on the core).
   * - R3
     - A command bench that reads only the GDS is voided, and a guard-ring fault that deletes the labels ends in an error.
     - blocks sign-off
     - The enclosure command reads the GDS and ``$SIGNOFF_NETLIST`` and compares transistor counts. The fault keeps the ring's metal and labels.
     - The ``enclosure`` command bench of ``signoff run signoff/prims.toml`` on ``diff_pair_4f_ptap``, ``nmos_mirror_10_ptap``, ``pmos_mirror_2_ntap``, ``tg_switch`` and ``tg_switch_w70_f7``, which found no unguarded finger, and its unit tests in ``tests/test_enclosure.py``. The fault ``guard_ring_deleted`` extracts and is caught there, with all 12 fingers of the pair unguarded. The core's row ``enclosure`` runs the same command on ``sar_core``'s GDS and found no unguarded finger of its 548 in the sign-off run of commit 12e9231.
   * - R4
     - A 16 um / 0.26 um pair at 50 uA has 0.6 to 0.9 mS, so the noise sits on its 0.35 mV limit at ff_hot.
     - wrong figure
     - Noise set by a drawn load capacitance or more pair current, budgeted at 0.28 mV at ff_hot.
     - ``comp_noise`` and ``comp_delay`` on the extracted comparator at seven corners in ``signoff run signoff/sar_core.toml``: 236.8 uV at ff_hot, the worst corner, against 350 uV, and 2.46 ns at ss_cold against 3 ns. The pair's gain is 3.28 at ff_hot and 4.12 at tt (Comparator, Sizing). The layout's wiring loads each output with 32 fF, so the drawn capacitor is one 1 um / 0.5 um device a side, which keeps the recovery from a full-scale decision inside half a cycle (Comparator, Sizing). The fault ``latch_tail_shrunk`` is caught by ``spec:decision_time``.
   * - R5
     - Pending rows for parts that did not exist turned into failures, and ``noise*`` hid ``noise_check``.
     - blocks sign-off
     - The project's list holds only rows under which something fails, and spec rows are named exactly.
     - Every ``signoff run``. With the cap arrays in place, the prims rows for drc, lvs, pex, lef, faults and ``enclosure/*`` were removed, because nothing fails under them. With the comparator in place, so were the sar_core rows for drc, lvs, pex, lef and faults, and every ``ROW/*`` row, whose rows fail whole while their bench is missing.
   * - R6
     - The planned benches and faults need about 340 core-minutes, 170 minutes on two cores.
     - blocks sign-off
     - A budget of 120 core-minutes and 15 minutes for any one simulation.
     - ``make signoff`` prints the CPU minutes of each run: 3.9 for ``signoff/prims.toml`` and 39.7 for ``signoff/sar_core.toml`` at commit e5a27ad, with the comparator's and the CDAC's benches and five faults, and 4.4 and 49.0 on the tree of commit afa6b78, where settle and hold run on the extracted core and the antenna check is added. The run of commit 12e9231 printed 7.1 and 110.1, while the RC study and five more ngspice runs shared the machine and each fault copied a build folder of 3 GB. The run of commit 0919de6, with ``trial_settling`` and its fault, printed 3.7 and 117.5, 121.2 together, over the budget. The conversion benches are not built yet.
   * - R7
     - A plan with 511 MSB units fits no set of whole columns, and a placer that refuses it makes the fault's build fail.
     - blocks sign-off
     - The CDAC plan is a table of sites. ``cap_array.thin`` leaves a site without a unit, and the layout and the schematic both draw it as a dummy with its bottom plate on VSS. Its top plate stays on the live sheet, because an own TopMetal1 island for one site needs 4.9 um (TM1.a plus TM1.b on both sides) and the pitch is 2.6 um.
     - ``tests/test_cap_array.py`` builds the 511-unit plan and finds the one dummy in both views. A scratch ``signoff run --only drc,lvs`` of that plan passed both. The fault ``msb_unit_missing`` builds the cdac on it: the patched tree of commit e5a27ad passed DRC, LVS and extraction in a scratch ``signoff run --only drc,lvs,pex``, and ``signoff run signoff/sar_core.toml`` of commit e5a27ad caught it by ``spec:dnl`` with 1 LSB (Capacitor DAC, Linearity).
   * - R8
     - ff_hot, full-scale input: the off VCM gates and the equaliser leak about 1 LSB in a bit cycle, and no row saw it.
     - wrong figure
     - Those gates are the smallest that settle, with a longer channel where needed, and the row ``hold_drift`` measures the drift.
     - The unit gate leaked 6.52 nA at ff_hot with 1.1 V across in ``signoff run signoff/prims.toml``, against the 10 nA row ``tg_leak``. A longer channel does not help in this kit: the study gave 18.9 nA at 0.2 um and 42.6 nA at 0.5 um, because the NMOS threshold falls with length at ff_hot. A narrower NMOS or two in series lower it instead (Transmission gate and load resistors, Off leakage). The hold bench runs on the extracted CDAC: with the 8 um boosted VCM switch and no equaliser the drift was 0.270 LSB at ff_hot in ``signoff run signoff/sar_core.toml`` of commit 9a0b5c4. On the schematic of the study of commit f45c446 the 6 um switch gave 0.285 LSB, and 0.266 LSB by the hand sum over the trials (Capacitor DAC, Hand checks). On the extracted core, with CLK_COMP clocked in every trial, the worst drift was 0.190 LSB at ff_cold in the sign-off run of commit 12e9231; at ff_hot the leakage and the comparator's own drift cancel (SAR core, Benches on the core).
   * - R9
     - The kit's 3.9 mV um for sg13_lv_nmos gives the planned pair about 2.7 mV of offset sigma, against the 1 mV stretch row.
     - wrong figure (stretch)
     - The budget says about 3 mV, and a larger pair is a later study.
     - ``comp_offset`` over 40 mismatch samples at tt on the extracted comparator: a sigma of 3.77 mV in ``signoff run signoff/sar_core.toml`` of commit f4c3a0c, against 3.69 mV by hand from the mismatch cards (2.73 mV of it the pair's). The stretch row stays unmet. The input-pair study (Comparator, Input-pair study) ran four pairs: 8 x 4 um / 0.52 um gave 2.13 mV and 8 x 5 um / 1.0 um 1.65 mV with 333 fF on each top plate, and the latch's share keeps every pair above 1 mV. The 4 x 4 um / 0.26 um pair stays.
   * - R10
     - Conventional switching of two 2.2 pF arrays costs about 45 uW at 10 MS/s, not 85 uW.
     - waste
     - The power budget reads about 200 uW.
     - Not built yet: the stretch row ``power`` of the convert bench.

The unit is 1.15 um, not the 1.145 um that the 5 nm grid alone would allow. ``rusca.sizing.unit_capacitor`` steps the side by 10 nm, because the cmim PCell centres its TopVia1 on the unit and an odd number of grid steps puts the via half a step off the grid.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The ramp bench needs more time than the budget. The case counted 14 runs (seven corners, two samples). A row with samples runs them at the typical corner only: signoff 1.6c ran a three-corner configuration with ``samples = 2`` as two runs, ``tt_sample_1`` and ``tt_sample_2``, so ramp makes two runs. The other half holds: at the plan's 42 s a conversion, 36 conversions in one run take 25 minutes, over the 15 minutes that one simulation may take.
     - blocks sign-off
     - The ramp bench is sized from its count: two runs, times the edges it measures, times the conversions each edge needs, times the conversion time measured on the first build of the core. If one run would pass 15 minutes, the search is cut into separate simulations, one carry each, before the bench lands.
     - Not built yet: ``sar_core:spec:loop_check``, whose reason names this case.

Review of the sampling network and the linearity plan
-----------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - Every input gate at a tenth of its width: the 1 um and 2 um gates become 0.1 um and 0.2 um, which the primitive refuses, so the fault's build stops and catches nothing.
     - blocks sign-off
     - The fault narrows the MSB group's gate alone, to seven 1 um fingers.
     - The fault ``sampling_switch_narrowed`` gives the MSB gate seven 1 um fingers, under a tenth of its 80 um, and builds. It was caught by ``spec:settling`` in ``signoff run signoff/sar_core.toml`` of commit 9a0b5c4, with 40.1 LSB at ss_cold. ``tests/test_cdac.py`` checks the fingers of every group's gate.
   * - R12
     - A TopMetal1 bridge from the live sheet to the VSS ring makes Magic merge TOP and VSS in the LEF, so the build stops before LVS.
     - blocks sign-off
     - The bridge joins the P top plate to the P array's dummy bottom-plate net BPD, which is no port of the cdac cell. The top plates leave their arrays on TopMetal2.
     - The fault ``top_plate_dummy_short`` puts a via stack from the P top plate's TopMetal2 exit down to BPD's spine. It builds, and LVS caught it in ``signoff run signoff/sar_core.toml`` of commit 9a0b5c4 (TOPP joined to a bottom-plate net), and again in the sign-off run of commit 12e9231, where the short stands in the core as well as in the cdac cell.
   * - R13
     - Transmission gates on the top plates cannot meet both rows: near mid-rail at ss_cold they need several hundred um to settle, and at ff_hot that width leaks tens of LSB in the first trial.
     - blocks sign-off
     - A boosted NMOS VCM switch, chosen by a sampling study on the schematic, with a settle and a hold hand check and our own device voltage rows.
     - The sampling study of commits f45c446 and 3f63a0d on the schematic at seven corners (Capacitor DAC, Sampling study). A 20 um transmission gate left 32.6 LSB at ss_cold and leaked 0.90 LSB at ff_hot, and a 100 um gate 1.47 LSB and 1.34 LSB. The chosen 6 um boosted NMOS gave 0.339 LSB at ss_cold and 0.285 LSB at ff_hot, against 0.26 LSB and 0.27 LSB from the hand checks. On the extracted cell, in ``signoff run signoff/sar_core.toml`` of commit 9a0b5c4, settling was 0.295 LSB at ss_cold and hold drift 0.270 LSB at ff_hot with the sizes that extraction forced (Capacitor DAC, Sizes after extraction). Our device voltage rows are missed there and stand open with their figures: 1.331 VDD in hold at ss_cold and 1.105 VDD in settle at ss_hot (Capacitor DAC, Device voltages). On the extracted core in the sign-off run of commit 12e9231, settling was 0.374 LSB at ss_cold and hold drift 0.190 LSB at ff_cold, and the device voltage rows stand open at 1.310 VDD and 1.104 VDD, both at ss_cold. With resistance extracted as well, settling at ss_cold is over its limit (R17).
   * - R14
     - Tests of the DNL loop that expect the missing code at 512, and a mismatch-draw test at the 1.15 um unit alone, which cannot see the area law.
     - wrong figure
     - The tests expect codes 511, 255 and 767, and -0.5 LSB with one side short; the draw is also tested at a 7 um unit.
     - ``tests/test_sar_loop.py`` expects code 511 missing with both MSB groups at 511 units, codes 255 and 767 missing with both second MSB groups at 255, and -0.5 LSB at code 511 with one side short, each against a hand calculation. ``tests/test_weights.py`` holds the draw to the kit's own ngspice mismatch at 1.15 um and at 7 um. The rows ``dnl`` and ``inl`` held over the 40 sets in ``signoff run signoff/sar_core.toml`` of commit e5a27ad, at 0.516 LSB and 0.337 LSB.
   * - R15
     - A functional transient of the 10-bit schematic in the unit tests takes about 3.5 core-minutes.
     - waste
     - The functional case runs on a CDAC built with the 4-bit array, for codes 0, 7, 8 and 15 and a swapped table.
     - ``tests/test_cdac_function.py``, one ngspice run of four 4-bit instances in about 6 s of ngspice time. It passes with a 0.5 um VCM switch. With the 10-bit array's 6 um switch the levels fall short of the ideal DAC by more than 5 %, a listed miss (Capacitor DAC, Functional test).

Review of the core assembly and the conversion plan
---------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R16
     - The drivers follow D a gate delay after SAMPLE falls. After a conversion of code 1020, an input at the centre of code 3 with the old D still on the bottom plates puts TOPN near -0.59 V and TOPP near 1.79 V at tt: the N side's VCM switch conducts with its drain junction forward biased, each 0.1 ns of lag costs about one LSB, and the P side's switch sees 1.49 VDD from gate to drain. The planned convert order never reversed full scale, and device_voltage did not run on convert.
     - wrong figure
     - D holds the first trial's pattern from the start of cycle 2 to the sampling instant (the plan's Ports and Timing tables). The XSPICE SAR model loads it after latching the code, with its delays written in the bench, and convert orders its inputs 511, 1020, 3, 512 and runs the device_voltage post script.
     - Not built yet: the convert bench and the SAR model come with the conversions; ``sar_core:spec:code_error`` and ``sar_core:spec:device_voltage_convert`` stand in the locked list until then. The hold bench of the core already puts D at the first trial's pattern from the window's second cycle; settle keeps every D low, code 0's pattern, because its read ends at the sampling instant.
   * - R17
     - Magic's resistance extraction takes 2 to 3 minutes for 256 MIM units, so the core's 2314 cap_cmim cost about 18 to 27 core-minutes an extraction, three times a CI run with the faults that extract the core. It also splits every unit's plates into pieces that the weight solver does not join.
     - blocks sign-off
     - The core keeps capacitance-only extraction. Each feed's resistance is worked from the drawn widths and the kit's sheet and via resistances and added to the settle and hold benches' source resistors, and one RC extraction outside CI at each floorplan change gives the settle error at ss_cold beside the capacitance-only figure.
     - The feeds' table of the SAR core notes (Feeds), from ``python -m rusca.feeds``, and the settle and hold decks, which carry its high corner's joined figures; ``tests/test_sar_core.py`` holds the decks' values to the drawing within 0.01 Ohm. The RC study (``benches/study/core_rc.toml``, SAR core, RC study) ran on the core of commit 12e9231: the extraction took 33.5 s of CPU time, not the 20 core-minutes feared, but the run of both settle steps at ss_cold took 17.9 core-minutes, and the settle error came out at 1.126 LSB against 0.374 LSB with capacitance only. The finding's premise, that resistance buys under 1 Ohm, does not hold for this layout: the single cuts where the rows' strips and buses meet their wiring, 9 Ohm each, and the plates' spines add tens of Ohm to the sampling loop. The row stays on capacitance-only extraction in CI and the miss stands named in the notes.
   * - R18
     - ``signoff`` voids a command bench that never opens ``$SIGNOFF_NETLIST``, so an antenna command that reads only the GDS and the kit's deck would fail every run of sar_core.
     - blocks sign-off
     - ``rusca.checks.antenna`` reads ``$SIGNOFF_NETLIST`` and fails unless the GDS holds as many transistors of each kind and as many cap_cmim units. It names cell sar_core, runs no corners and calls the kit's deck flat, with one thread.
     - The ``antenna`` command bench and our row ``antenna`` of ``signoff/sar_core.toml``: in the sign-off run of commit 12e9231 it matched 294 NMOS and 254 PMOS fingers and 2314 cap_cmim to the netlist and found no violation (SAR core, Antenna check). ``tests/test_antenna.py`` holds netlists with more and with fewer transistors, and with more and with fewer cap_cmim, than the GDS, each of which must fail.
   * - R19
     - At 42 s a conversion, comparator benches, settle, hold, convert at seven corners and sndr leave 14 of the 70 bench core-minutes for the ramp, and a ramp that searches nine edges a sample needs about 50.
     - blocks sign-off
     - The ramp reads each edge from the residue that a conversion leaves in the trial that decides it, so one conversion on each side of a carry gives its edges. code_error runs at tt, ss_cold and ff_hot, which with the power row's corners puts convert at four. The first conversion of the core is timed before any count is fixed.
     - Not built yet: the convert and ramp benches come with the conversions. The core's benches of this release are timed in R6's run.
   * - R20
     - Restacking the comparator's rows in two columns saves about 3 % of the core's box, but the core would then hold a comparator layout that comp_noise, comp_delay and comp_offset never ran on.
     - wrong figure
     - The core places the signed-off comparator cell unchanged. A restacked comparator would become the comparator cell of ``signoff/sar_core.toml``.
     - LVS of ``sar_core`` against a netlist that instantiates the comparator cell, and the GDS, which places that cell whole, as an instance mirrored about the x axis; both passed in the sign-off run of commit 12e9231. ``tests/test_sar_core.py`` holds that the core places the comparator's cell once and copies none of its shapes. The comparator benches ran on that cell in the same run: 236.8 uV of noise at ff_hot and 2.46 ns at ss_cold.
   * - R21
     - A trial after a falling neighbour was unsettled at CLK_COMP's rise.
     - wrong figure
     - Drivers and gating sized for each plate's extracted load.
     - Our row ``trial_settling`` (0.027 LSB, sign-off run of commit 0919de6) and the fault ``driver_floors_dropped``.

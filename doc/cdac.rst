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

The input gates are proportional to their group, 70 um for the 512 units of the MSB (``input_msb_um``), so that every group settles with about the same time constant. Narrow gates are weaker for their width in this kit (Transmission gate and load resistors, Sizing), so the small groups take floors (``input_floors``): 1 um up to two units, 2 um up to eight and 4 um up to sixteen. At 2.19 um, its proportional width, B4 settled in about 2 ns at ss_cold against 0.8 ns for the wide groups, and the settle error of the whole side followed it. The drivers are proportional to the plan's 17 um PMOS and 7 um NMOS for the MSB, with the 0.33 um finger as their floor.

D[k] reaches each P group through a NAND (PMOS gate, with SB) and a NOR (NMOS gate, with SS), and each N group through the same gates from its complement DB[k]. SB and SS are the input gates' own controls, so a driver turns on only after its input gate has turned off. The dummy group's PMOS gate is tied to VDD on the P side and its NMOS gate to VSS on the N side, so the P dummy goes to VREFN and the N dummy to VREFP once SAMPLE falls. In each NAND and NOR, the inner node of the series stack is held at its rail by a 0.33 um device while SAMPLE is high. Without it, the node floated whenever the stack was off, and the falling edge of SB pushed it 0.14 V below VSS at tt.

The input gates turn on slowly and off fast. SB falls through a 2 um NMOS and rises through 16 um of PMOS, and SS rises through a 2 um PMOS and falls through 8 um of NMOS (``soft_w_um``, ``buffer_n_um``, ``buffer_p_um``). At full strength, a full-scale step moved the bottom plates in about 0.5 ns, far faster than the VCM switch can carry the array's charge. The top plates then swung by most of the step, TOPP to 1.65 V and TOPN to -0.01 V at tt, and the VCM switch saw 1.6 V from gate to drain. With the soft edges, SS reaches 90 % of VDD about 2.2 ns after SAMPLE rises at ss_cold.

Top-plate switch
~~~~~~~~~~~~~~~~

Each top plate goes to VCM through one 6 um / 0.13 um sg13_lv_nmos, and both gates are the node BG of one bootstrap circuit (``top_switch = "boosted"``, ``vcm_w_um``). While SAMPLE_TOP is low, BG sits at VSS through an NMOS cascode whose upper gate is on VDD, and the bootstrap capacitor CBOOST charges to VDD between BT and BB. While SAMPLE_TOP is high, BYDN pulls the gate of BPASS down to BB, BPASS puts BT on BG, BBV lifts BB to VCM as BG rises, and BG settles at VCM + 0.79 VDD at ss_cold. The switch then has 311 Ohm at ss_cold, against 81 Ohm for the plan's 10 um device with its gate at the full VCM + VDD.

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
     - holds BB while BT first charges BG; without it both plates fell 0.27 V below VSS at ss_cold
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

RESULTS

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
     - SIM4S
     - 105 nA
     - 0.155 LSB
     - SIM4H
   * - 6 um
     - 311 Ohm
     - 1.71 ns
     - 0.26 LSB
     - SIM6S
     - 179 nA
     - 0.266 LSB
     - SIM6H
   * - 8 um
     - 266 Ohm
     - 1.60 ns
     - 0.16 LSB
     - SIM8S
     - 267 nA
     - 0.394 LSB
     - SIM8H

The whole side's input gates have 344 Ohm at 0.54 V at ss_cold, and BG reaches VCM + 0.79 VDD with the 6 um switch. The hand settle error runs below the simulation by up to a factor of 1.5, because a single loop leaves out the groups that settle slower than the rest: ``cdac_hand.py`` gives each group's R C at ss_cold, 0.79 ns for the MSB and 1.37 ns for B5. The hold sum is within 10 % of the simulation. Each check would catch a factor of 2 or a wrong sign.

Device voltages
---------------

VOLTAGES

Functional test
---------------

``tests/test_cdac_function.py`` runs a CDAC built on the 4-bit array at tt, one instance for each of the codes 0, 7, 8 and 15, with the settle bench's timing and sources. After sampling an input in the middle of its code, D steps through the four trials of the switching sequence from a table (``tests/cases/cdac/trials.csv``). At the end of every trial the differential top-plate voltage must be within 5 % of the trial's bit weight from the ideal DAC, and on the side of zero that keeps or drops the bit as the table says. The same voltages checked as if P and N were swapped, or against the complemented table, must fail. The VCM switch is 0.5 um there, because the 10-bit array's 6 um switch adds several femtofarads to a 35 fF top plate. With the 6 um switch the levels fall short of the ideal by more than 5 %, and that case stays in the test as a listed miss.

Comparator
==========

The comparator decides the sign of the differential top-plate voltage once per bit cycle. It has three stages: an NMOS preamplifier with rppd loads, a clocked latch of the StrongARM kind, and an SR latch of NAND gates that holds the decision while the latch resets. ``rusca.blocks.comparator`` builds it from the primitives and from transistor rows of its own, each in a guard ring of its kind:

.. code-block:: python

   from rusca import tech, blocks
   g = tech.grids("sg13g2")
   comp = blocks.comparator(g)                 # comparator
   comp.write("build")
   wider = blocks.comparator(g, latch_tail=3)  # comparator_lt3

Every size is a field of ``blocks.Sizes``, and every size that differs from its default adds a tag to the cell's name. This is the ``comp="preamp_latch"`` of the later ``blocks.sar_core``.

.. list-table::
   :header-rows: 1

   * - Port
     - Use
   * - VDD, VSS
     - supply
   * - IBIAS
     - 10 uA into the tail mirror
   * - INP, INN
     - inputs; the core puts the N top plate on INP and the P top plate on INN
   * - CLK_COMP
     - the latch evaluates while high and resets while low
   * - COMP, COMPB
     - SR latch outputs; COMP goes high at the rising edge of CLK_COMP when INP is above INN

Circuit
-------

The preamplifier is the pair of Transistor primitives (``diff_pair``, four 4 um / 0.26 um fingers a side in DD ABBA ABBA DD) on the 1 to 10 NMOS mirror, so it draws 100 uA from the 10 uA at IBIAS. Its loads are the 6 kOhm ``res_pair`` to VDD, and a MOS capacitor sits on each output (DP and DN). The latch has an NMOS input pair on DP and DN, a tail switch on CLK_COMP, cross-coupled inverters between LP and LN, and PMOS devices that pull LP, LN and the input pair's drains X1 and X2 to VDD while CLK_COMP is low. Each latch output drives two inverters, and the second inverter (LND or LPD) drives one input of the NAND latch: COMP = NAND(LND, COMPB) and COMPB = NAND(LPD, COMP).

The buffers are there because of memory. A NAND gate's input capacitance depends on the state that the last decision left it in. Driven from LP and LN directly, that asymmetry loads the side that fell last more lightly, so a 0.6 mV input after a full-scale decision of the other sign was decided the old way. Behind two inverters each latch output sees the same input capacitance in every reset.

.. list-table::
   :header-rows: 1

   * - Devices
     - Size (``Sizes`` field)
   * - preamplifier pair
     - 4 x 4 um / 0.26 um a side (``pair_fingers``)
   * - tail mirror
     - 1 to 10, fingers of 10 um / 2 um (``tail_ratio``)
   * - loads
     - 6 kOhm rppd, two 1 um x 11.4 um segments each (``load_ohm``)
   * - load capacitors
     - one 1 um / 0.5 um sg13_lv_nmos a side, gate on the output (``cap_fingers``, ``cap_w_um``, ``cap_l_um``)
   * - latch input pair
     - 8 x 1 um / 0.13 um a side (``latch_input``)
   * - latch tail
     - 2 x 1 um / 0.13 um (``latch_tail``, ``latch_tail_w_um``)
   * - cross-coupled NMOS and PMOS
     - 4 x 1 um / 0.13 um each (``latch_cross_n``, ``latch_cross_p``)
   * - reset PMOS on LP, LN, X1, X2
     - 4 x 1 um / 0.13 um each (``latch_reset``)
   * - output buffers, both stages
     - 2 x 1 um / 0.13 um NMOS and PMOS (``buffer_fingers``)
   * - NAND latch
     - 2 x 1 um / 0.13 um each device (``sr_fingers``, ``sr_w_um``)

Layout
------

The rows are stacked in one column with the left edges of their rings lined up: the tail mirror, the pair, the load capacitors, the loads, the latch tail, then the latch, buffer and NAND rows. A channel of Metal4 tracks left of the column joins the rows. Each row's Metal3 bus of a joined net runs on past the ring as a stub to its net's track, and the ports have their pins at the feet of their tracks. ``rusca.blocks.stack`` does this for any list of ringed primitives.

The latch is only as good as its symmetry. The first layout put both sides of the latch in one row, and their buses lay at different distances from the row. In its extraction LN carried 31 fF more wiring than LP, and at tt the extracted comparator decided the -0.6 mV cycle as if it were positive. The latch, the buffers and the NAND latch are therefore drawn as half rows: the N half is the P half with every name swapped (DP and DN, X1 and X2, LP and LN and so on) and its buses in the same order. In the channel, every track beside a P-side net has its partner beside the N-side net, the two tracks of a pair span the same height, and both stubs of a pair reach the further of the two tracks. In the extraction of the final cell the pairs differ by at most 1.3 fF: DP 32.5 fF and DN 31.2 fF, LP 54.0 fF and LN 53.2 fF, X1 31.5 fF and X2 31.5 fF of wiring (``signoff extract signoff/sar_core.toml comparator``).

The cell is 59.89 x 157.06 um (9406 um\ :sup:`2`) in ``signoff run signoff/sar_core.toml``, with 13 rings.

Sizing
------

The preamplifier's operating point at each corner comes from ``benches/study/comp_hand.py``, which runs an operating point of the schematic with the bench's own sources. Each row is one side of the pair.

.. list-table::
   :header-rows: 1

   * - Corner
     - Id (uA)
     - gm (mS)
     - gm/Id (1/V)
     - Load (kOhm)
     - Gain
     - DP (V)
   * - tt
     - 48.1
     - 0.847
     - 17.6
     - 6.00
     - 4.12
     - 0.912
   * - ss_hot
     - 48.5
     - 0.677
     - 14.0
     - 6.70
     - 3.49
     - 0.755
   * - ss_cold
     - 43.5
     - 0.933
     - 21.4
     - 6.53
     - 4.92
     - 0.796
   * - ff_cold
     - 48.4
     - 1.014
     - 20.9
     - 5.37
     - 4.61
     - 1.060
   * - ff_hot
     - 52.6
     - 0.727
     - 13.8
     - 5.51
     - 3.28
     - 1.031
   * - sf
     - 47.0
     - 0.838
     - 17.8
     - 6.00
     - 4.12
     - 0.918
   * - fs
     - 49.1
     - 0.862
     - 17.6
     - 6.00
     - 4.16
     - 0.906

The gain includes the pair's output conductance, and it agrees with the DC gain that ``comp_noise`` prints on the extracted cell to the third digit. The pair works at a gm/Id of 14 to 21, so the gain stays between 3.3 and 4.9 over the corners, as the plan expected. At ss_cold the tail gives 13 % less than 100 uA (Transistor primitives, Characterisation), and the latch's input pair then sits at 0.80 V.

The load capacitance is bounded from above, not from below. After a full-scale decision the preamplifier outputs are 0.9 V apart, and they must come to within a fraction of a millivolt of their new value in the 3.85 ns before the next clock edge, which needs about eight time constants of the output node. A first sizing had two 2 um / 1 um capacitors a side, about 60 fF. With the layout's wiring its outputs settled with a time constant of 0.72 ns and still held 3.2 mV of the last decision at the clock edge at tt, so the 0.6 mV cycle went the old way. With one 1 um / 0.5 um capacitor the extracted outputs settle in time at every corner. The noise still meets its row, because the layout's wiring already loads each output (see Noise).

The latch is sized for speed at ss_cold. A wider tail makes it faster but shortens the time in which its input pair integrates the preamplifier's output, which leaves more of the decision to the latch's own asymmetry. In runs of ``comp_delay`` on the extracted cell two 1 um fingers gave 2.46 ns at ss_cold and three gave 2.34 ns, so we kept two.

Noise
-----

``comp_noise`` runs a .noise analysis of the extracted comparator with CLK_COMP low and the inputs at 0.6 V through 50 Ohm each. It integrates the differential noise at DP and DN from 100 Hz to 100 GHz and divides it by the DC gain of an ac analysis of the same deck. The figure includes the two 50 Ohm source resistors.

The preamplifier's thermal noise at the input is 2 kT / C (1 + gamma gm R) / (gm R)\ :sup:`2`, with C the whole capacitance of one output. At tt the pair has gm = 0.847 mS and gamma = 0.81 (from the device's thermal noise current), R is 4.87 kOhm with the pair's output resistance, and the schematic's output node has 31.8 fF. The loads give 23 % of the noise power and the pair 77 %. ``benches/study/comp_hand.py`` computes 257 uV from these figures, against 261 uV for .noise of the schematic above the pair's flicker corner of 1.9 MHz and 263 uV from 100 Hz. The extracted cell adds 32 fF of wiring to each output, of which 6.5 fF lies between DP and DN and counts twice for the differential noise, so its noise is lower, 179 uV at tt. The plan's estimate of 0.6 mV at ff_hot without added capacitance left the wiring out.

Decision time
-------------

``comp_delay`` feeds each input from a floating node on 2.2 pF, one array's top plate, through 50 Ohm. The top plate is moved through its 2.2 pF by a bottom-plate source, so whatever the latch kicks back stays on it, as it does in the DAC. The clock runs at 130 MHz and is high in the second half of each 7.69 ns cycle. The four cycles are a positive full-scale input, -0.6 mV, a negative full-scale input and +0.6 mV, so each measured decision follows one of the other sign. COMP and COMPB each drive an inverter of the size of the kit's inv_1. The figure is the time from CLK_COMP rising through VDD/2 to the last crossing of VDD/2 by COMP before the clock falls, the worse of the two small inputs. Both outputs must hold the right levels when the clock falls. A wrong decision leaves the measure without a crossing or divides by zero, and either voids the run.

Results
-------

Both rows on the extracted comparator, from ``signoff run signoff/sar_core.toml`` of the commit that adds this page. The noise limit is 350 uV and the decision-time limit 3.0 ns.

.. list-table::
   :header-rows: 1

   * - Corner
     - Noise (uV)
     - DC gain
     - Decision, -0.6 mV (ns)
     - Decision, +0.6 mV (ns)
   * - tt
     - 178.9
     - 4.12
     - 1.235
     - 1.046
   * - ss_hot
     - 226.9
     - 3.49
     - 2.214
     - 1.847
   * - ss_cold
     - 142.7
     - 4.92
     - 2.456
     - 2.108
   * - ff_cold
     - 148.6
     - 4.61
     - 0.779
     - 0.651
   * - ff_hot
     - 236.8
     - 3.28
     - 0.887
     - 0.720
   * - sf
     - 179.6
     - 4.12
     - 1.248
     - 1.052
   * - fs
     - 177.4
     - 4.16
     - 1.219
     - 1.039

The worst noise is 236.8 uV at ff_hot, 32 % inside the limit, and the worst decision time 2.46 ns at ss_cold, 18 % inside it. The falling decision is the slower one at every corner, because COMP falls only after COMPB has risen, one NAND delay later.

Planted fault
-------------

``latch_tail_shrunk`` makes the latch tail one finger of 0.33 um, the narrowest finger that a row routes, a sixth of the design's width. In ``signoff run signoff/sar_core.toml`` it was caught by ``spec:decision_time``: at ss_hot and ss_cold the latch did not decide within the clock's high phase, and the other corners took 1.51 ns (ff_cold) to 2.54 ns (sf).

Testbenches
-----------

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Runs
   * - ``comp_noise``
     - ``noise_uV``, and ``gain_dc`` beside it
     - seven corners
   * - ``comp_delay``
     - ``tdec_ns``, and ``tdec_minus_ns`` and ``tdec_plus_ns`` beside it
     - seven corners

Both benches together took 28 s of the spec check in ``signoff run signoff/sar_core.toml``.

``tests/test_benches.py`` runs both decks on ideal stand-ins in ``tests/cases/benches/``: a preamplifier of known gain and kT/C noise on either side of the limit, clocked comparators with a known delay for each edge, and comparators that decide wrong, repeat their last decision, glitch, or leave an output stuck, each of which must void the run.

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
     - 4 x 4 um / 0.26 um a side (``pair_fingers``, ``pair_w_um``, ``pair_l_um``)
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

Noise check
-----------

The SNDR bench will model the comparator's noise as a random source at its input, because a transient run has no device noise. ``comp_noise_tran`` checks that model against the .noise figure on the extracted cell at tt. It first runs the .noise analysis of ``comp_noise`` and takes its figure, 178.9 uV. A Gaussian source of that sigma then sits in series with the differential input and takes a new value every clock cycle, 200 ps after the clock falls, so that the preamplifier settles through the reset half of the cycle. The three inputs, minus one sigma, zero and plus one sigma, take turns cycle by cycle, 200 decisions each, after one decision from the operating point that is left out. The clock runs at 200 MHz, high for 3 ns and low for 2 ns, and the decision is read 150 ps before the clock falls. A first version ran at 250 MHz with a 2 ns high phase, and with the study's smallest pair one of its 600 decisions near the threshold was still unresolved 1.85 ns after the clock edge, which the fit refuses. The SAR's own 130 MHz gives 3.85 ns but makes the run twice as long as at 250 MHz (6.0 against 3.2 CPU-minutes in runs of ``benches/study/run_deck.py``), so the bench keeps a short low phase and a high phase near the SAR's. The post script ``python -m rusca.bench.probit`` reads the decisions from the run's log, fits Phi((x - m) / s) to the fractions of ones by maximum likelihood, and prints s over the .noise figure as ``sigma_ratio``. It fails when sigma is undecided, which is when the inputs with some ones and those with some zeros overlap at one input or none, and on a missing, garbled or undecided line.

The source is ngspice's ``trrandom`` of the Gaussian kind, not the ``trnoise`` that the plan names (rusca architecture, Verification). A probe deck of a trnoise source on a resistor drew different values in two runs under each of ``set rndseed``, ``setseed`` and ``.option seed``, while trrandom drew the same values under ``.option seed``, which ``signoff`` sets for every run. trrandom also holds its value through the cycle, so each decision sees exactly one value. The SNDR bench should use the same source.

In ``signoff run signoff/sar_core.toml`` of commit f4c3a0c the three inputs gave 62, 134 and 189 ones of 200, the fit gave a sigma of 174.3 uV and a mean of -87 uV, and ``sigma_ratio`` was 0.974, inside the row's 0.75 to 1.33. The 250 MHz first version gave the same counts in the run of commit 776590f. With 200 decisions at each input the fitted sigma scatters by about 8 % (one sigma), so the row's bounds lie more than three of those from 1. ``benches/study/run_deck.py --seed 1`` gives the same figure and took 3.6 CPU-minutes; without a seed trrandom draws other values, and one such run of the 250 MHz version gave 1.021.

Offset
------

``comp_offset`` finds the input offset of one mismatch sample. The inputs are static, INP and INN at 0.6 V plus and minus half the differential input, each through 50 Ohm. A trial starts from the operating point with the clock low, so no earlier decision is left in the latch, raises the clock 100 ps later and reads COMP and COMPB 2.9 ns after that, before the clock falls. The bracket, -20 mV to 20 mV, is tried first at both ends, and COMP must be low at the lower end and high at the upper, each output at its rail; anything else divides by zero and voids the run. Ten halvings by ``alterparam`` and ``reset`` follow, and the figure is the midpoint of the last bracket, 39 uV wide, so it lies within 20 uV of the threshold. A run keeps its mismatch across ``alterparam`` and ``reset``. A positive figure means that INP must sit above INN for COMP to go high.

Without mismatch the extracted cell's offset is -0.059 mV at tt (``benches/study/run_deck.py`` on ``signoff extract``'s netlist), the systematic part that the layout leaves. Over the 40 mismatch samples of ``signoff run signoff/sar_core.toml`` of commit f4c3a0c the sigma is 3.77 mV, from -6.74 mV to 7.52 mV, against the 1 mV stretch row, which stays unmet. Commit 776590f, whose trials limited the step to 20 ps, gave 3.76 mV. A sample takes about 8.6 s (three samples by ``benches/study/run_deck.py``): twelve trials, each a ``reset``, an operating point and a 3 ns transient with its step limited to 50 ps; with 20 ps it took 12 s. The whole sign-off run of commit f4c3a0c took 11.6 CPU-minutes, against 4.3 before these two benches.

``benches/study/comp_offset_hand.py`` estimates the sigma from the kit's mismatch cards. The input pair's threshold term is 3.9 mV um / sqrt(W L) for one finger, over sqrt(2 / fingers) for the difference of two sides of four fingers: 2.70 mV. The pair's mobility, length and width terms add 0.20, 0.33 and 0.06 mV, 2.73 mV together. The loads' 0.524 % difference (Transmission gate and load resistors, Load resistors) times Id / gm adds 0.30 mV. The latch's threshold differences are 5.41 mV for its input pair, 7.65 mV for the NMOS and 4.31 mV for the PMOS cross-coupled pairs, 10.3 mV together if each counts at full weight, and 2.46 mV at the input over the preamplifier's gain of 4.19. The estimate is 3.69 mV, against 3.77 mV simulated. Full weight for the cross-coupled pairs is an upper estimate, and the 40-sample sigma itself scatters by about 11 %, so the agreement says that the parts are of the right size, not that the split between them is exact. The latch gives nearly half of the offset power, which is why a larger input pair alone does not reach 1 mV (see Input-pair study).

Input-pair study
----------------

``benches/study/pair_study.py`` built each of four input pairs as the cell ``comparator`` in a separate checkout of commit 776590f, ran ``signoff run signoff/sar_core.toml --only drc,lvs,spec`` there, extracted the cell, and ran ``benches/study/comp_cin.sp`` on the extraction for the capacitance that one input adds to its top plate (differential drive at 10 MHz, CLK_COMP low). All four were DRC and LVS clean. The ``sigma_ratio`` column comes from ``benches/study/run_deck.py --seed 1`` of the final ``comp_noise_tran`` on each extraction, the seed that ``signoff`` uses, because the sign-off runs of the study used the 250 MHz first version, which refused the smallest pair and the 8 x 4 um / 0.52 um pair for one unresolved decision each. The hand estimate is ``comp_offset_hand.py`` for the same size: the pair's part, then the total with the loads and the latch.

.. list-table::
   :header-rows: 1

   * - Pair, a side
     - Gate area a side (um\ :sup:`2`)
     - Offset sigma, 40 samples (mV)
     - Hand estimate, pair / total (mV)
     - Input capacitance at tt (fF)
     - Worst noise (uV)
     - Worst decision time (ns)
     - ``sigma_ratio``
     - Cell area (um\ :sup:`2`)
   * - 2 x 4 um / 0.26 um
     - 2.08
     - 4.14
     - 3.86 / 4.88
     - 35.5
     - 302.5, ff_hot
     - 2.494, ss_cold
     - 0.935
     - 9406.5
   * - 4 x 4 um / 0.26 um, kept
     - 4.16
     - 3.76
     - 2.73 / 3.69
     - 68.6
     - 236.8, ff_hot
     - 2.456, ss_cold
     - 0.974
     - 9406.5
   * - 8 x 4 um / 0.52 um
     - 16.6
     - 2.13
     - 1.36 / 2.64
     - 179.0
     - 198.4, ff_hot
     - 2.499, ss_cold
     - 1.000
     - 9406.5
   * - 8 x 5 um / 1.0 um
     - 40.0
     - 1.65
     - 0.88 / 2.55
     - 333.5
     - 208.7, ff_hot
     - no decision at ff_hot; 2.662 at ss_cold
     - 1.018
     - 9466.3

The hand estimates lie within a factor of 1.6 of the simulated sigmas, from 0.98 times (the kept pair) to 1.55 times (the largest). They run high for the larger pairs because they count the latch's cross-coupled pairs at full weight, and the latch's part dominates there.

The cell's area does not change with the first three pairs, because the pair's row stays narrower than the widest rows and keeps its 4 um fingers, so neither the cell's width nor its height moves; the 5 um fingers of the 40 um\ :sup:`2` pair add 1 um of height, 0.6 %. What changes is the pair's own area and its load on the top plates. An input of 68.6 fF takes 3.0 % of the differential signal from a 2.2 pF array, and 333.5 fF takes 13 %, which the comparator's noise and offset then see as a smaller input.

We keep the 4 x 4 um / 0.26 um pair. The 2 x 4 um / 0.26 um pair has the least area and meets every binding row, but its noise at ff_hot is 302.5 uV, outside the 0.28 mV that the plan budgets to keep 20 % margin to the 350 uV limit (rusca architecture, Budgets; Design review, R4), while the kept pair has 236.8 uV. The two larger pairs halve and more than halve the offset, to 2.13 mV and 1.65 mV, and neither meets the 1 mV stretch row. The largest also fails ``decision_time`` at ff_hot: after the positive full-scale cycle the -0.6 mV cycle went the old way, because the wider devices load the preamplifier's outputs and slow their recovery, the memory described under Sizing.

The stretch row is out of reach by the input pair alone. Even with the 40 um\ :sup:`2` pair, whose own part is 0.88 mV by hand, the simulated 1.65 mV leaves about 1.4 mV for the latch and the loads. Beside that pair's 0.88 mV, 1 mV leaves 0.47 mV for the rest, so the latch's share would have to fall by about three, by latch devices of about nine times their area, which slows the decision at ss_cold, or by more gain ahead of the latch, a second preamplifier stage at more power; either adds to the pair's 333 fF on each top plate. The offset of a SAR's comparator shifts every code edge alike and costs no linearity, so this project reports it and leaves the row unmet.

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
   * - ``comp_noise_tran``
     - ``sigma_ratio`` from its post script, and ``noise_uV``, ``gain_dc``, ``white_nV`` and ``bandwidth_MHz`` beside it
     - tt
   * - ``comp_offset``
     - ``offset_mV``, and ``halvings`` and ``bracket_uV`` beside it
     - 40 mismatch samples at tt

``comp_noise`` and ``comp_delay`` together took 28 s of the spec check in ``signoff run signoff/sar_core.toml`` of commit 722a7b7; with the other two the spec check of commit 776590f took 175 s.

``tests/test_benches.py`` runs the decks on ideal stand-ins in ``tests/cases/benches/``: a preamplifier of known gain and kT/C noise on either side of the limit, clocked comparators with a known delay for each edge, and comparators that decide wrong, repeat their last decision, glitch, or leave an output stuck, each of which must void the run. For ``comp_offset`` a clocked stand-in with a known offset is found to within 20 uV at both signs, and at 0.99 mV and -1.01 mV, either side of the stretch limit; the search makes two trials at the ends and ten halvings; a threshold outside the bracket at either side, outputs stuck, or a decision slower than the read each void the run. For ``comp_noise_tran`` a stand-in with the preamplifier's kT/C noise for .noise and an ideal clocked decision gives a fitted sigma within 25 % of the source's (three times the fit's scatter at 600 decisions; 1.08 with the tests' seed), shows a known offset as the fit's mean, and with an offset of ten sigma leaves every decision the same, which the fit refuses. ``tests/test_probit.py`` holds the fit to a known sigma from exact fractions (within 5 %) and from 600 sampled decisions, to a two-input case worked by hand, to the same sigma for the inputs in any order, and makes it refuse fractions of 0 or 1 everywhere, one mixed input between pure ones, a reversed sense, bad counts, and missing, garbled or undecided logs.

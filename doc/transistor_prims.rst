Transistor primitives
=====================

The comparator stands on three transistor primitives: an NMOS differential pair, the NMOS mirror that feeds its tail from IBIAS, and, for the later charge pump, a PMOS mirror. Each is a row of single-finger kit transistors with Metal3 buses above and below it, and each is signed off inside a closed guard ring of its kind. ``rusca.prims.diff_pair`` and ``rusca.prims.current_mirror`` draw the rows, and ``rusca.prims.guard_ring`` puts a row in its ring:

.. code-block:: python

   from rusca import tech, prims
   g = tech.grids("sg13g2")
   pair = prims.guard_ring(prims.diff_pair(g, fingers=4, dummies=2, pattern="ABBA"), kind="ptap")
   tail = prims.guard_ring(prims.current_mirror(g, ratio=10, kind="nmos"), kind="ptap")
   source = prims.guard_ring(prims.current_mirror(g, ratio=2, kind="pmos"), kind="ntap")

Each cell is named after its arguments. The defaults give ``diff_pair_4f`` or ``nmos_mirror_10``, every argument that differs from its default adds a tag (``diff_pair_4f_abab_w2``), and a ring adds ``_ptap`` or ``_ntap``. Variants written to one folder therefore never overwrite each other.

Fingers
-------

Every finger is the kit's ``nmos`` or ``pmos`` PCell with one gate, and our PCell runner adds a gate contact above it: a poly pad, one contact and a Metal1 pad. The pad sits one Metal1 space (M1.b) above the source and drain strips, so the strips keep their full length, and it is tall enough for the Metal1 minimum area (M1.d). The runner reads every number from the kit's rule table and is part of the template cache key, so a changed runner makes its variants again.

Fingers share no diffusion. Each one has the same surroundings, which keeps the pair's matching simple, and a pattern can put any finger next to any other. The pitch is the larger of the Activ width plus Act.b and what the Metal2 pads of neighbouring strips need. For the pair's 4 um / 0.26 um fingers it is 1.15 um. Finger widths and lengths must be multiples of 10 nm within the PCell's range, because the kit's PCells draw broken devices otherwise. The row also needs fingers of at least 0.33 um. Below that the Via1 pad at the foot of a 0.16 um strip no longer makes up the strip's Metal1 area (M1.d), and at 0.30 um its Metal2 pad also comes within Mn.b of the gate's. Both limits are checked before klayout runs.

Routing
-------

Each source and drain strip goes down on Metal2 to a Metal3 bus below the row, and each gate goes up to a bus above it. Buses follow the order of the ports unless a primitive gives its own, and the body net's buses lie furthest out. A net with buses on both sides, such as VSS of the pair's dummies or the mirror's IN, is joined by a Metal2 link right of the row. Every bus starts at the same left edge and carries its pin there, so a ring can reach the body bus with a short Metal3 strap.

Differential pair
-----------------

``diff_pair(g, fingers=4, dummies=2, pattern="ABBA")`` repeats the pattern until each side has ``fingers`` fingers and adds ``dummies`` dummy fingers at each end. With the defaults the row reads DD ABBA ABBA DD, and the centroids of A and B are the same. "ABAB" and any other string of equal numbers of A and B are accepted, and anything else is refused with a message. A pattern that is not common-centroid is drawn as asked, and ``extra["centroid_offset"]`` gives the distance between the two centroids in finger pitches (1 for "ABAB", 2 for "AABB"). At least one dummy is needed at each end, because the dummies carry the VSS bus that the ring straps. The defaults give the plan's 16 um / 0.26 um a side.

.. list-table::
   :header-rows: 1

   * - Port
     - Net
   * - INP, INN
     - gates of A and B
   * - DP, DN
     - drains of A and B
   * - TAIL
     - every source of A and B
   * - VSS
     - body, ring, and gate, source and drain of every dummy

The drains are the preamplifier's outputs, so their wiring must match. The buses below the row run TAIL, DP, DN and VSS from the row outwards, which puts one quiet net on the far side of each drain bus. In the netlist of ``signoff extract signoff/prims.toml diff_pair_4f_ptap`` DP carries 8.62 fF of wiring capacitance and DN 8.45 fF. With the drain buses next to the row, in the order of the ports, the same extraction gave 6.92 fF and 8.79 fF. The gates sit on the top plates, where the 1.2 fF between INP (3.89 fF) and INN (5.13 fF) is small beside the array.

Current mirrors
---------------

``current_mirror(g, ratio=10, kind="nmos")`` places one input unit in the middle of the row and ``ratio`` output units on both sides, with two dummy fingers at each end. An odd number of output fingers puts the extra one on the right, so the output is then not quite centred on the input. The input is diode-connected (IN on gate and drain), every output drain is on OUT, and every source and the body are on VSS, or on VDD for ``kind="pmos"``. Dummies have all three terminals on the body net.

.. list-table::
   :header-rows: 1

   * - Cell
     - Unit
     - Row
     - Size
   * - ``nmos_mirror_10_ptap``
     - one 10 um / 2 um finger
     - DD OOOOO I OOOOO DD
     - 48.90 x 16.94 um
   * - ``pmos_mirror_2_ntap``
     - four 4 um / 2 um fingers
     - DD OOOO IIII OOOO DD
     - 52.63 x 11.29 um
   * - ``diff_pair_4f_ptap``
     - one 4 um / 0.26 um finger a side and pattern step
     - DD ABBA ABBA DD
     - 18.85 x 11.94 um

Sizes are the LEF sizes that ``signoff run signoff/prims.toml`` wrote. The units come from the sizing study under Characterisation.

Guard rings
-----------

``guard_ring(prim, kind)`` draws a closed ring 1 um wide, 0.5 um outside everything that the row draws. A ptap ring guards NMOS rows and rppd resistor rows, and an ntap ring PMOS rows. The wrong kind is refused, because a ring ties the row's body net. The width may be set down to the kit's least tap (0.78 um) for ptap and to 1 um for ntap, and the clearance down to zero. A primitive already in a ring is refused. The four sides are the kit's ``ptap1`` or ``ntap1`` PCell, placed as laygo2 templates, with the horizontal ones turned by 90 degrees. The corners are our own Activ squares, and the implant (pSD for ptap), the substrate marker or the buried n-layer and Metal1 are drawn as closed frames over the whole ring. An ntap ring also gets one NWell that covers the ring and everything inside it. The ntap1 sides are 1 um wide, because the kit's ntap1 draws nBuLay and NBL.a needs that much.

The body net's pin moves onto the ring's Metal1, and a Metal3 strap with a Via2 and Via1 stack joins the row's body bus to the ring. A row without a body bus, such as a transmission gate's, gets the pin alone. The net then holds together even where the ring has no diffusion, which is what lets the ``guard_ring_deleted`` fault extract and be caught.

Every part of the ring is a rectangle, so laygo2 draws it all: the sides as templates and the rest as rectangles.

A row is not signed off without its ring. A bare pair fails DRC (LU.b) and LVS with an untied substrate, and a bare PMOS row fails LU.a with a floating well.

Enclosure check
---------------

``python -m rusca.checks.enclosure GDS ...`` counts the transistor fingers that no closed ring of their kind encloses and prints ``unguarded_devices = N``. A gate is a piece of GatPoly over Activ, and it is a PMOS where it lies over NWell. Ring diffusion is Activ with pSD outside NWell (ptap) or Activ without pSD inside NWell (ntap). A ring is closed when its merged diffusion has a hole, and a finger is guarded when it lies wholly in such a hole, which for an ntap ring must also be covered by NWell. A ring with a 5 nm gap therefore guards nothing. The check reads diffusion only, so a closed ring without contacts still guards its fingers. That case is written in ``tests/test_enclosure.py`` as a known miss, and LVS finds the untied substrate there.

The check also reads the extracted netlist that ``signoff`` gives it in ``$SIGNOFF_NETLIST`` and fails unless each cell's subcircuit holds as many fingers of each kind as its layout. A missing or garbled GDS or netlist, a cell without transistors and a netlist that is not flat all fail without a figure. It runs as the ``enclosure`` command bench of ``signoff/prims.toml`` on the five cells whose transistors sit in rings (the pair, both mirrors and both transmission gates of Transmission gate and load resistors) at once. Their subcircuits come in one netlist, and the figure is the sum over the cells.

The fault ``guard_ring_deleted`` draws the pair's ring without its tap sides, corner diffusion, implant and marker, and keeps its Metal1 frame, strap and pin. In ``signoff run signoff/prims.toml`` all 12 fingers of the pair were unguarded under it at every corner.

Characterisation
----------------

Three testbenches characterise the transistor primitives. Each is a plain ngspice deck under ``benches/`` that signoff runs on the extracted cell at the seven corners of the primitives' specification, and ``pair_offset`` runs over 40 mismatch samples at tt as well. Every bench source has 50 Ohm in series.

.. list-table::
   :header-rows: 1

   * - Bench
     - Cell
     - Set-up
     - Figure
   * - ``mirror_ratio``
     - ``nmos_mirror_10_ptap``
     - 10 uA from VDD into IN, OUT held at the preamplifier's tail voltage of the corner
     - ``error_pct``, 100 x \|I(OUT) / (10 I(IN)) - 1\|
   * - ``pmos_mirror_ratio``
     - ``pmos_mirror_2_ntap``
     - 10 uA drawn from IN, OUT held 0.3 V below VDD
     - ``error_pct``, 100 x \|I(OUT) / (2 I(IN)) - 1\|
   * - ``pair_offset``
     - ``diff_pair_4f_ptap``
     - 100 uA into TAIL, inputs about a 0.6 V common mode, drains held 0.3 V below VDD (0.9 V at tt) through 0 V sources, differential input swept from -30 mV to 30 mV in 0.1 mV steps
     - ``offset_mv``, V(INP) - V(INN) where the two drain currents are equal

The error figures are absolute, because the mirrors lose current at some corners and gain it at others. A positive offset means that INP must sit above INN to balance the pair.

The tail mirror has to be measured at the drain voltage that the pair gives it, and that voltage runs from 0.13 V at ss_cold to 0.33 V at ff_hot. ``mirror_ratio`` therefore also places ``diff_pair_4f_ptap`` with both gates at 0.6 V and both drains 0.3 V below VDD, where the rppd loads hold them, and feeds its TAIL with the 100 uA of the tail. A first operating point reads TAIL. The OUT source is then set to that voltage plus the 5 mV that its series resistor drops at 100 uA, and a second operating point gives the figure. In sign-off both cells are the extracted ones. We use this one voltage and not two fixed ones, because holding OUT at 0.13 V at every corner measures conditions that the tail never sees. With the chosen unit and OUT's source fixed at 0.135 V, the deck reads 13.2 % at ss_hot, where the tail really sits at 0.22 V and the error is 3.1 %.

The PMOS mirror is held at 0.3 V of source-drain voltage, which we take as the least headroom that the later charge pump leaves its current source. That is also the worst point of its range, because the diode sits at 0.42 V to 0.57 V. With OUT's source at 0.5 V below VDD the same deck reads under 0.5 % at every corner.

Limits
~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Reason
   * - ``mirror_ratio.error_pct``
     - 15 % at every corner
     - The tail current sets the preamplifier's gm, and its input-referred noise goes as gm^-1/2 with gm at most proportional to the current. A tail 15 % low therefore raises the noise by at most 7.5 %, from the 0.28 mV estimate at ff_hot to 0.30 mV, which spends under a third of the margin to the 0.35 mV limit.
   * - ``pmos_mirror_ratio.error_pct``
     - 10 % at every corner
     - The PLL has no budget yet. The pump current scales the loop gain, and in a type-II loop at its phase-margin peak a 10 % gain change moves the crossover by about 9 % and a 60 degree phase margin by about 0.1 degree, so 10 % serves until the PLL sets its own number.
   * - ``pair_offset.offset_mv``
     - sigma 4.0 mV over 40 samples at tt
     - The architecture budgets about 3 mV of comparator offset sigma with this pair (rusca architecture, Budgets), and its 1 mV row is a stretch goal. A sigma from 40 samples scatters widely, and for a pair exactly at 3 mV it exceeds 3.5 mV about one time in fifteen and 4.0 mV about one time in five hundred, so 4.0 mV fails a pair that is worse than the budget rather than an unlucky set of draws.

Mirror units
~~~~~~~~~~~~

Both mirrors are built from identical units of single-finger devices, one unit on the diode side and ten (NMOS) or two (PMOS) on the output side.

.. list-table::
   :header-rows: 1

   * - Cell
     - Device
     - Finger
     - Fingers a unit
     - Live fingers
     - Gate area
   * - ``nmos_mirror_10_ptap``
     - sg13_lv_nmos
     - 10 um / 2 um
     - 1
     - 11
     - 220 um^2
   * - ``pmos_mirror_2_ntap``
     - sg13_lv_pmos
     - 4 um / 2 um
     - 4
     - 12
     - 96 um^2

The NMOS tail is the hard one. At ss_cold its drain sits at 0.13 V while the diode sits at 0.36 V, and the kit's sg13_lv_nmos keeps a large output conductance well past the saturation knee (gds/Id of the diode is still 0.5 /V there at 2 um length). The output is therefore 11 % to 14 % short at ss_cold with any unit of sensible size. A longer channel helps slowly, and narrower fingers of the same total width are slightly worse. A unit narrow or long enough to run in stronger inversion puts its saturation voltage above 0.13 V instead.

The table gives the ratio error in % of the candidates that ``benches/study/sizing.py nmos`` simulates, with OUT at the pair's source voltage of each corner, and the saturation voltage (vdsat of the kit's model) of the output devices at ss_cold. A unit is written as fingers x width / length.

.. list-table::
   :header-rows: 1

   * - Unit
     - Gate area (um^2)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
     - sf
     - fs
     - vdsat at ss_cold (V)
   * - 1 x 6 um / 2 um
     - 132
     - -5.47
     - -5.22
     - -13.79
     - -4.73
     - 1.99
     - -7.41
     - -3.67
     - 0.133
   * - **1 x 10 um / 2 um**
     - 220
     - -4.02
     - -3.13
     - -13.41
     - -3.26
     - 5.21
     - -6.24
     - -1.91
     - 0.118
   * - 2 x 8 um / 2 um
     - 352
     - -3.28
     - -1.87
     - -14.05
     - -2.55
     - 8.06
     - -5.86
     - -0.82
     - 0.108
   * - 1 x 8 um / 3 um
     - 264
     - -4.50
     - -4.52
     - -11.88
     - -3.86
     - 1.76
     - -6.18
     - -2.98
     - 0.137
   * - 1 x 10 um / 3 um
     - 330
     - -3.93
     - -3.57
     - -11.55
     - -3.29
     - 2.94
     - -5.68
     - -2.30
     - 0.130
   * - 2 x 5 um / 3 um
     - 330
     - -4.54
     - -4.14
     - -12.20
     - -3.92
     - 2.37
     - -6.30
     - -2.90
     - 0.130
   * - 2 x 6 um / 3 um
     - 396
     - -4.11
     - -3.48
     - -12.09
     - -3.49
     - 3.35
     - -5.96
     - -2.37
     - 0.124
   * - 2 x 8 um / 3 um
     - 528
     - -3.30
     - -2.38
     - -11.89
     - -2.68
     - 5.15
     - -5.31
     - -1.40
     - 0.116
   * - 2 x 8 um / 4 um
     - 704
     - -3.32
     - -2.73
     - -10.68
     - -2.78
     - 3.52
     - -5.01
     - -1.74
     - 0.124

We chose one 10 um / 2 um finger a unit. It keeps the output 12 mV above its saturation voltage at ss_cold and 28 mV at ss_hot, and the mirror stays near 220 um^2 of gate. The 3 um units are up to 1.9 points better at ss_cold, but their saturation voltage reaches the 0.13 V drain there, so the tail would sit on the knee. A 10 um finger is the widest that the kit's model covers.

Mismatch is not in the corner runs. Over 200 samples with the kit's mismatch models the NMOS error has a sigma of 1.26 points at tt and 1.43 points at ss_cold, where the mean is 13.4 % and the largest sample 17.5 %. The PMOS error has a sigma of 0.50 points over 40 samples at tt.

The PMOS unit is easier, because its diode sits well above the 0.3 V held at OUT and the PMOS loses less current with drain voltage. ``benches/study/sizing.py pmos`` gives the candidates below. We took four 4 um / 2 um fingers a unit, because the output then keeps at least 80 mV above its saturation voltage at every corner, where two fingers leave 27 mV at ss_hot.

.. list-table::
   :header-rows: 1

   * - Unit
     - Gate area (um^2)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
     - sf
     - fs
   * - 1 x 4 um / 1 um
     - 12
     - -3.44
     - -3.83
     - -3.96
     - -3.24
     - -3.01
     - -3.25
     - -3.60
   * - 2 x 4 um / 1.5 um
     - 36
     - -2.32
     - -2.44
     - -2.85
     - -2.24
     - -1.79
     - -2.17
     - -2.46
   * - 2 x 4 um / 2 um
     - 48
     - -2.20
     - -2.63
     - -2.50
     - -2.04
     - -2.07
     - -2.08
     - -2.31
   * - **4 x 4 um / 2 um**
     - 96
     - -1.64
     - -1.57
     - -2.21
     - -1.63
     - -1.00
     - -1.50
     - -1.77
   * - 2 x 4 um / 3 um
     - 72
     - -2.34
     - -3.67
     - -2.20
     - -1.90
     - -3.09
     - -2.25
     - -2.42

Signed-off figures
~~~~~~~~~~~~~~~~~~

``signoff run signoff/prims.toml`` of the commit that added these rows gave the figures below on the extracted cells. The offset is the sigma of 40 mismatch samples at tt.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
     - sf
     - fs
   * - ``mirror_ratio.error_pct``
     - 15
     - 4.02
     - 3.13
     - 13.38
     - 3.26
     - 5.19
     - 6.24
     - 1.91
   * - ``pmos_mirror_ratio.error_pct``
     - 10
     - 1.65
     - 1.58
     - 2.22
     - 1.64
     - 1.02
     - 1.51
     - 1.78
   * - ``pair_offset.offset_mv``, sigma
     - 4.0
     - 2.57
     -
     -
     -
     -
     -
     -

The study below ran on schematics, and the extracted cells give the same mirror figures to within 0.01 points.

Study figures
~~~~~~~~~~~~~

The decks were run with plain ngspice 45 on hand-written schematic netlists of the three cells, before their layouts existed. ``benches/study/run_deck.py`` feeds a deck the corner's model section, temperature and supply, as signoff does, and with ``--samples`` the kit's mismatch sections with seeds 1 and up.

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
   * - ``mirror_ratio.error_pct``
     - 4.02
     - 3.14
     - 13.38
     - 3.26
     - 5.19
     - 6.24
     - 1.91
   * - ``pmos_mirror_ratio.error_pct``
     - 1.65
     - 1.58
     - 2.22
     - 1.64
     - 1.02
     - 1.51
     - 1.78

Without mismatch ``pair_offset`` reads below 1e-7 mV at every corner. Over seeds 1 to 40 at tt its sigma is 3.07 mV, and over seeds 1 to 1000 it is 2.69 mV. The 25 disjoint sets of 40 among those 1000 give sigmas from 2.12 mV to 3.31 mV. The schematic that ``rusca.netlist`` writes for the pair adds four dummies, which changes the order of the draws. On it, seeds 1 to 40 read 3.51 mV and seeds 1 to 1000 read 2.73 mV, with sets of 40 from 2.19 mV to 3.51 mV. That spread is why the limit sits well above the budget.

Each kind of figure was compared once with a hand calculation. For the pair, ``benches/study/offset_hand.py`` reads the kit's mismatch card and takes gm/Id (17.4 /V at 50 uA a side) and the current's sensitivity to length and width from an operating point. Each finger draws its own deviations, so one side averages four of them.

.. list-table::
   :header-rows: 1

   * - Source of offset
     - Card
     - Sigma of the pair
   * - threshold
     - 3.9 mV um / sqrt(W L)
     - 2.70 mV
   * - mobility
     - 0.5 % um / sqrt(W L)
     - 0.20 mV
   * - length
     - 2 nm a finger
     - 0.33 mV
   * - width
     - 4 nm a finger
     - 0.06 mV
   * - total
     -
     - 2.73 mV

That agrees with the 2.69 mV of 1000 samples. For the mirrors, ``sizing.py`` also estimates each error from the operating points, as the difference between the diode's and the output's drain voltage times the mean of gds/Id at the two. For the chosen NMOS unit at tt that gives -4.12 % against -4.02 % simulated (diode at 0.295 V, output at 0.217 V, gds/Id 0.50 /V and 0.56 /V), and for the PMOS unit -1.84 % against -1.64 %. At ss_cold the estimate reads -15.9 % against -13.4 %, because the output's gds/Id there is taken on the knee and overstates the mean.

The figures above came from these commands, run from the project's root with PDK_ROOT=/opt/pdk. The study ran on hand-written schematics of the three cells, and the same commands take the schematics that ``make core`` writes to ``build/spice``:

.. code-block:: sh

   python3 benches/study/sizing.py nmos
   python3 benches/study/sizing.py pmos
   python3 benches/study/offset_hand.py
   python3 benches/study/run_deck.py benches/mirror_ratio.sp build/spice/nmos_mirror_10_ptap.spice build/spice/diff_pair_4f_ptap.spice
   python3 benches/study/run_deck.py benches/mirror_ratio.sp build/spice/nmos_mirror_10_ptap.spice build/spice/diff_pair_4f_ptap.spice --samples 200
   python3 benches/study/run_deck.py benches/mirror_ratio.sp build/spice/nmos_mirror_10_ptap.spice build/spice/diff_pair_4f_ptap.spice --samples 200 --sample-corner ss_cold
   python3 benches/study/run_deck.py benches/pmos_mirror_ratio.sp build/spice/pmos_mirror_2_ntap.spice
   python3 benches/study/run_deck.py benches/pmos_mirror_ratio.sp build/spice/pmos_mirror_2_ntap.spice --samples 40
   python3 benches/study/run_deck.py benches/pair_offset.sp build/spice/diff_pair_4f_ptap.spice
   python3 benches/study/run_deck.py benches/pair_offset.sp build/spice/diff_pair_4f_ptap.spice --samples 40
   python3 benches/study/run_deck.py benches/pair_offset.sp build/spice/diff_pair_4f_ptap.spice --samples 1000 --set 40
   python3 benches/study/run_deck.py benches/pair_offset.sp build/spice/diff_pair_4f_ptap.spice --samples 40
   python3 benches/study/run_deck.py benches/pair_offset.sp build/spice/diff_pair_4f_ptap.spice --samples 1000 --set 40

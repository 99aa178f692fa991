Capacitor array
===============

``rusca.prims.cap_array`` draws one side of the CDAC: a binary-weighted array of cap_cmim units with a ring of dummy units around it. The schematic and the layout are both written from one plan, a table of sites and the group that each site holds.

Unit
----

``rusca.sizing.unit_capacitor()`` takes the largest of three lower bounds on the unit's area and names the one that binds.

.. list-table::
   :header-rows: 1

   * - Bound
     - Rule
     - Area at 10 bits, 1.2 V
   * - noise
     - 2kT/C + LSB^2/12 < LSB^2/4 with differential sampling ("10-Bit, 1 GS/s Time-Interleaved SAR ADC", section 3.2), so each array needs 12 kT / LSB^2, 12 fF at 125 C
     - 0.0025 um^2 a unit
   * - matching
     - four sigma of the differential DNL at the MSB transition inside 0.8 LSB, with the sigma of the kit's mismatch card (1 % over the square root of the area in um^2)
     - 1.28 um^2
   * - layout
     - MIM.a and MIM.f
     - 1.3 um^2

The layout bound binds. The side is rounded up in 10 nm steps, because the cmim PCell centres its TopVia1 on the unit and an odd number of 5 nm steps would put it off the grid. That gives a 1.15 um square, about 2.17 fF with the kit's area and perimeter capacitance, and a DNL sigma of 0.2 LSB at the MSB transition.

Plan
----

``plan(bits)`` places 2^bits units on a rectangle of sites: 32 x 32 at 10 bits, 4 x 4 at 4 bits. Bits that fill at least two columns take whole columns, in pairs mirrored about the centre line. The pair at distance d from the centre goes to the largest bit less the number of times 2 divides d, so at 10 bits B9 takes every odd distance, B8 the distances 2, 6, 10 and 14, B7 the distances 4 and 12 and B6 the distance 8. Every group is then centred on the centre line and spread along the array.

The two centre columns hold the rest. In the left one each group is split evenly above and below the centre row, with B1 at the bottom end and B0 at the top end, and the right one is the left one turned about the array's centre, with BD where B0 was. For 10 bits the left centre column reads, from the bottom, B1, B2, B3 x 2, B4 x 4, B5 x 16, B4 x 4, B3 x 2, B2 and B0. The centroid of every group from B9 to B1 is the array's centre, and so is that of B0 and BD together. The single units sit at the ends because every bottom-plate track that passes a run of another group adds to its own group's weight (Wiring onto the top plates), and at the ends no track passes under them.

``plan(bits, counts={"B9": 511})`` keeps the sites and leaves the last planned sites of a group without a unit, so a thinned group is no longer centred. Thinning serves the fault of a missing MSB unit, not a design. The primitive refuses a group thinned to no unit, because its port would have no plate to reach. Such a site is drawn as a dummy in both views: its bottom plate goes to VSS and its top plate stays under the live sheet, so the schematic shows one cap_cmim from TOP to VSS. A separate TopMetal1 island for one site would need TM1.a plus TM1.b on both sides, 4.9 um, and the pitch is 2.6 um.

Layout
------

.. list-table::
   :header-rows: 1

   * - Feature
     - Value
     - Reason
   * - unit pitch
     - 2.6 um both ways
     - the unit's Metal5 encloses its MIM by MIM.c, and two Metal5 nets need the wide-metal space Mn.e between them
   * - bottom plates
     - one Metal5 strip a run of a group down a column
     - neighbours of one group share their plate
   * - ring
     - one unit a site around the array, 1.75 um beyond the pitch
     - its TopMetal1 keeps TM1.b from the live sheet and encloses its TopVia1 by TV1.d
   * - ring plates
     - a closed Metal5 frame that reaches in to 0.25 um from the live plates, and a TopMetal1 frame 1.64 um wide, tied by a TopVia1 in every gap between ring units
     - both plates of every ring unit are on VSS; the frame's inner edge gives the outer live plates the neighbour that the inner ones have, and it covers the tracks that leave the array
   * - top plate
     - one TopMetal1 sheet over the live units, out to TM1.b (1.64 um) from the ring's TopMetal1, 0.9 um beyond the outer plates
     - the outer units see the sheet over their whole plate, as the inner ones do; the slit rule leaves out TopMetal1 over MIM, and the sheet between units is 1.45 um wide, so it needs no slit
   * - bottom-plate routing
     - a Metal4 track under each run, from a Via4 at its end to a Metal3 bus below or above the ring
     - runs in the lower half go down and runs in the upper half go up, so a centre column needs five tracks each way, which fit under a 2.35 um plate at 0.5 um
   * - upper buses
     - joined to the lower ones by Metal4 links left of the ring
     - the ports B9 to BD are on the lower buses' left ends

A dummy site's run takes a Metal4 track to the ring's Metal5 frame instead of a bus.

``prims.cap_array(g, bits=10, placement="common_centroid", dummy_ring=True)`` returns the array as a primitive with its laygo2 design, its circuit and its plan, and makes the cmim template first if the template folder lacks it. With ``dummy_ring=False`` the ring and its frames are left out, and a dummy site's run goes to a VSS bus of its own. ``write(folder)`` gives the GDS, SPICE, LEF and the plan as a CSV of sites.

The array takes 2 to 10 bits. At 11 bits a centre column holds six runs in each half, and only five Metal4 tracks fit under a unit, so ``layout()`` refuses it. The unit is sized for the array's own resolution, which at 10 bits and below gives the same 1.15 um, because the layout bound binds.

Both arrays pass DRC (the kit's main and maximal decks), LVS, extraction and LEF in ``signoff run signoff/prims.toml`` of commit e5a27ad, which gave 96.65 x 100.94 um for ``cap_array_10b`` and 1197 fF of wiring capacitance over all its nets. The first layout measured 97.15 x 101.44 um, and the centre columns' new order saves one bus above the array. The 511-unit plan, with and without the ring, passed DRC and LVS in a ``signoff run --only drc,lvs`` of a scratch configuration that is not committed, and in the layout of commit e5a27ad it passed DRC, LVS and extraction inside the cdac (the fault ``msb_unit_missing``, Capacitor DAC, Linearity).

Wiring onto the top plates
--------------------------

The wiring between a top plate and a group's bottom-plate net adds to that group's weight exactly as a unit does, so it must follow the units' proportion to far better than 1 %, because one LSB is 0.1 % of the MSB. The first layout missed that. B9 owns the two outer columns, and the sheet ended 0.545 um inside their plates, so B9 had 0.2251 fF of wiring a unit against 0.2280 fF for B8 to B6. The tracks of B1, B0 and BD, from the centre rows, ran under fifteen rows of other runs, which gave them 0.31 to 0.34 fF a unit. Together the rest of the array carried 2.2 fF more than the MSB's share, and the dnl bench put code 511 at -0.91 LSB of DNL before any mismatch (Capacitor DAC, Linearity).

.. list-table:: Wiring a unit onto the top plate, from scratch extractions of cap_array_10b (``signoff run --only lvs,pex`` of a configuration with the array alone, not committed)
   :header-rows: 1

   * - Layout
     - B9
     - B8 to B6
     - B1, B0, BD
     - rest over the MSB's share
   * - first, as in commit 0299dac
     - 0.2251 fF
     - 0.2280 fF
     - 0.325, 0.308, 0.341 fF
     - 2.23 fF, 0.93 LSB
   * - sheet and ring frame out to the outer plates
     - 0.2303 fF
     - 0.2300 fF
     - 0.326, 0.307, 0.341 fF
     - 0.55 fF, 0.23 LSB
   * - also the single units at the centre columns' ends
     - 0.2303 fF
     - 0.2300 fF
     - 0.231, 0.235, 0.230 fF
     - 0.19 fF, 0.08 LSB

The last row is the layout of today. What is left comes from the centre columns' tracks. Dividing each group's excess by the gaps between runs that its tracks cross gives 0.006 to 0.013 fF a crossing. A centre column has 16 such crossings, and with the single units at the ends they fall on B2 to B5. We also tried B0 back on the centre row with only B1 at the ends, which splits B5 into two runs and adds crossings. With the tracks that pass under the most rows in the middle slots, it gave 0.48 fF, 0.20 LSB, in the same kind of extraction, so that order was dropped. Giving the tracks that pass under the most rows the middle slots of their column changed the sum by 0.002 fF, so the tracks keep their slots in order.

Planted fault
-------------

The fault ``cap_spacing_cut`` (``tests/faults/cap_spacing_cut.patch``) places the bottom row of the ring at 1.7 um instead of the pitch, so neighbouring ring MIMs are 0.55 um apart, below MIM.b. We cut the spacing in the ring because every ring unit sits on the one VSS frame. A cut between live units of two groups would also short their Metal5, Magic would then merge their ports, and ``rusca.lef`` refuses such a LEF, so the fault's build would end in an error, which is no catch. ``signoff run signoff/prims.toml`` reports the fault caught by MIM.b in both arrays.


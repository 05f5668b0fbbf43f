Primitives
==========

Release 1 draws five primitives beside the nMOS shifted-source mirror: its pMOS version, a matched pair, the MiM unit array of C_int and C_res, the splitter ladder and the deep n-well guard ring, and places the nMOS mirror in a guard ring as mirror_island. Each is a generator of a few sizes that returns its layout, its schematic (written apart from the layout, from the same sizes) and the list of its picoampere nets. CI builds one cell of each, and ``signoff run`` judges every one in drc, lvs and pex. The guard ring alone is the one exception in lvs, which the sign-off refuses on a cell with no device (see dnw_guard_ring below).

.. list-table::
   :header-rows: 1

   * - cell
     - generator
     - what CI builds
   * - shifted_mirror_p
     - ``smidgen.mirror.shifted_mirror_p`` (``MirrorSizes`` with polarity "p")
     - pfet_01v8_lvt mirror 4/8 with cascodes, low-Vt follower 40/1
   * - matched_pair
     - ``smidgen.pair.matched_pair``
     - nfet_01v8 pair, 4/8 each in four fingers, abba, one dummy at each end
   * - mim_array
     - ``smidgen.mim.mim_array``
     - c_int 16 and c_res 80 units of 5.44 um by 5.44 um, common centroid, dummy ring
   * - splitter_ladder
     - ``smidgen.splitter.splitter_ladder``
     - 3-bit nMOS ladder of 1/8 units, 9 units a branch, one-unit links and termination
   * - dnw_guard_ring
     - ``smidgen.island.dnw_guard_ring``
     - deep n-well island around an empty 20 um by 20 um box, n-well ring on VDD
   * - mirror_island
     - ``smidgen.island.mirror_island``
     - the nMOS shifted_mirror in a deep n-well island on VDD

The pictures are written by ``make pictures`` (``python -m smidgen.picture``) from the built GDS in the kit's layer colours, and each PNG names its generator in a text chunk.

shifted_mirror_p
----------------

The pMOS shifted-source mirror is the dual of the nMOS cell in the shifted-source mirror note. In calibration the splitter pulls its current out of iin, and the mirror sources the copy out of iout into the nMOS mirror's iin. Ma and Mb have their sources on VSP (VDD less the 0.3 V shift), so their common gate G can rise above VSP and turn them fully off. A source follower Mf drives G from iin, and both sides are cascoded from one bias vcas.

.. image:: images/shifted_mirror_p.png
   :width: 100%

The generator is the nMOS one with ``MirrorSizes.polarity`` set to ``"p"``. ``P_SIZES`` in ``smidgen.mirror_sizes`` holds the sizes below, and ``build.py`` registers the cell as ``shifted_mirror_p``.

Circuit
~~~~~~~

.. list-table::
   :header-rows: 1

   * - device
     - connection (d, g, s, b)
     - W/L (um)
     - reason
   * - Ma, Mb
     - da or db, G, VSP, VDD
     - pfet_01v8_lvt 4/8 in two fingers
     - a plain pfet_01v8 leaves no room for iin at ss and -40 C (below)
   * - Mca, Mcb
     - iin or iout, vcas, da or db, VDD
     - pfet_01v8_lvt 4/2 in two fingers
     - each finger shares its diffusion strip with a finger of Ma or Mb
   * - Mf
     - VSS, iin, G, G
     - pfet_01v8_lvt 40/1 in eight fingers
     - follower in an n-well of its own tied to G, sets the room left for iin
   * - Mt, Mn
     - G or ibias, ibias, VDD, VDD
     - pfet_01v8 1/4
     - 50 nA follower tail from VDD into G, mirrored from ibias
   * - Mr
     - vcas, vcas, VSP, VDD
     - pfet_01v8_lvt 0.5/8
     - cascode bias diode, of the cascodes' device so that vcas tracks them

.. list-table::
   :header-rows: 1

   * - port
     - function
   * - VDD, VSS
     - supply, and the substrate ring
   * - VSP
     - shifted source, about VDD - 0.3 V
   * - iin
     - input, its current pulled out by the splitter
   * - iout
     - output, its current sourced into the nMOS mirror's iin
   * - ibias
     - 50 nA pulled out, for the follower tail
   * - vcas
     - 20 nA pulled out, for the cascode bias

The picoampere nets are iin, G, da0, da1, db0, db1 and iout, as the generator lists them.

Device choice
~~~~~~~~~~~~~

In the dual circuit v(iin) = VSP - Vsg(Ma) - Vsg(Mf). A plain pfet_01v8 of 4/8 needs a Vsg of 1.15 V at 10 nA at ss and -40 C, so G sits at 0.17 V with a 1.62 V supply and iin would have to fall below VSS whatever the follower. The low-Vt device lifts G to 0.63 V there. The same choice costs accuracy when hot, because at ff and 85 C the low-Vt mirror carries 100 pA with G only about 0.04 V below VSP. The follower then pulls iin up to G, Ma and Mca leave saturation, and the ratio rises.

``benches/studies/pmirror_devices.sp`` runs the schematic with ideal sources and iout held at 1.0 V. On commit e95247e, from ``build/studies``, each row came from::

   mirror=pfet_01v8_lvt follower="pfet_01v8_lvt w=40 l=1"; corner=ss temp=-40 vdd=1.62
   { head -n 1 ../../benches/studies/pmirror_devices.sp
     echo ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $corner"
     echo ".temp $temp"; echo ".param vdd=$vdd"
     tail -n +2 ../../benches/studies/pmirror_devices.sp |
       sed "s/__MIRROR/__$mirror/; s/^FOLLOWER/XMf 0 iin G G sky130_fd_pr__$follower/"; } > pmirror_devices.sp
   ngspice -b pmirror_devices.sp | grep '^input'

with the mirror, follower, corner, temperature and supply of the row:

.. list-table::
   :header-rows: 1

   * - Ma, Mb, Mca, Mcb, Mr
     - Mf (pfet_01v8_lvt)
     - v(iin) at ss, -40 C, 1.62 V, 100 pA / 1 nA / 10 nA (V)
     - Iout/Iin at ff, 85 C, 1.8 V, 100 pA / 1 nA
   * - pfet_01v8
     - 40/1
     - -0.087 / -0.196 / -0.309
     - 1.0000 / 1.0000
   * - pfet_01v8_lvt
     - 40/1
     - 0.351 / 0.266 / 0.162
     - 1.223 / 1.023
   * - pfet_01v8_lvt
     - 40/0.5
     - 0.412 / 0.326 / 0.221
     - 5.48 / 1.262
   * - pfet_01v8_lvt
     - 4/2
     - 0.221 / 0.136 / 0.033
     - 1.016 / 1.001

We take the low-Vt mirror with the 40/1 follower, which keeps the most room for iin at ss and -40 C while Mca stays in saturation at tt and 27 C (the 40/0.5 follower lifts iin to 1.109 V at 100 pA there, 0.059 V below da). A smaller follower trades that room for accuracy when hot, and the front end can choose it through ``follower_w`` and ``follower_l`` without a change to the generator.

The low-Vt mirror matches worse. ``benches/studies/pmos_pair_mismatch.sp`` at tt_mm with seeds 1 to 25 gave a ratio sigma at 100 pA (sample standard deviation over the mean) of 3.84 % for a pfet_01v8 pair of 4/8 and 7.78 % for a pfet_01v8_lvt pair of the same size. Each sample is one run, from ``build/studies``::

   { head -n 1 ../../benches/studies/pmos_pair_mismatch.sp
     echo ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm"
     tail -n +2 ../../benches/studies/pmos_pair_mismatch.sp | sed "s/DEVICE/$device/; s/SEED/$seed/"; } > pair.sp
   ngspice -b pair.sp | grep '^ratio'

 We accept it, because the calibration divides the pMOS mirror's ratio out, while an iin at VSS would stop the splitter.

Layout
~~~~~~

The layout follows the nMOS cell. Each finger of Ma and Mb is stacked with its cascode in one strip, units read VSP, Ma, da, Mca, iin, Mca, da, Ma, VSP, and a dummy tied to VDD closes each end of the row. The follower, the tail pair and Mr form the upper row, with the channels and the met1 spine of the nMOS cell between them.

- Every p device with its body on VDD sits in one n-well, inside a closed n-tap ring on VDD with met1 over it. The VDD tracks of both channels drop onto this ring.
- The follower has its own n-well with an n-tap strip on G. It is cut out of the VDD n-well with the n-well spacing (nwell.2a, 1.27 um) all round.
- A closed p-tap ring on VSS surrounds the n-tap ring and ties the substrate.
- The low-Vt implant covers the stacked row, Mr and Mf. Every p diffusion lies within 15 um of an n-tap contact (LU.3), which a test checks on the drawn cell.

The cell measures 1,149 um² (65.2 um by 17.6 um), the figure shifted_mirror_p.area_um2 of ``signoff run -v signoff/smidgen.toml --only drc,lvs,pex`` on commit e95247e, where drc, lvs and pex pass for both mirror cells. The nMOS cell is unchanged by the polarity parameter. KLayout's LayoutDiff found the shifted_mirror GDS built after the four primitives were merged identical to the one built on commit afc869b, before them, and the two netlists are the same text.

DC operating points
~~~~~~~~~~~~~~~~~~~

``benches/studies/pmirror_dc.sp`` runs the extracted cell alone with VSP at vdd - 0.3 V, 50 nA pulled out of ibias, 20 nA pulled out of vcas and iout held at 1.0 V. A ``.nodeset`` seeds iin low and G high, and the deck prints whether v(iin) lies between VSS and VSP. Every point below did, and the same points without the nodeset gave the same solution. The figures come from this deck on commit e95247e. ``make study-pmirror`` extracts the cell with ``signoff extract`` and runs the deck at both points, and it gave the same figures after the four primitives were merged.

.. list-table::
   :header-rows: 1

   * - corner, temperature, supply
     - input
     - Iout/Iin
     - v(iin) (V)
     - v(G) (V)
   * - tt, 27 C, 1.8 V
     - 100 pA
     - 1.00012
     - 1.037
     - 1.251
   * - tt, 27 C, 1.8 V
     - 1 nA
     - 0.99991
     - 0.941
     - 1.157
   * - tt, 27 C, 1.8 V
     - 10 nA
     - 0.99965
     - 0.827
     - 1.045
   * - ss, -40 C, 1.62 V
     - 100 pA
     - 0.99723
     - 0.359
     - 0.823
   * - ss, -40 C, 1.62 V
     - 1 nA
     - 0.99838
     - 0.273
     - 0.739
   * - ss, -40 C, 1.62 V
     - 10 nA
     - 0.99777
     - 0.169
     - 0.637

vcas sits at 0.894 V at tt and 27 C, and at 0.502 V at ss and -40 C.

Other corners
~~~~~~~~~~~~~

The same deck with other corners and temperatures at 1.8 V gave Iout/Iin of:

.. list-table::
   :header-rows: 1

   * - corner, temperature
     - 100 pA
     - 1 nA
     - 10 nA
     - v(iin) at 10 nA (V)
   * - tt, -40 C
     - 0.99964
     - 0.99947
     - 0.99887
     - 0.529
   * - tt, 85 C
     - 1.0208
     - 1.0025
     - 1.0002
     - 1.073
   * - ss, -40 C
     - 0.99948
     - 0.99928
     - 0.99857
     - 0.353
   * - ss, 27 C
     - 0.99979
     - 0.99972
     - 0.99939
     - 0.650
   * - ss, 85 C
     - 1.0025
     - 1.0000
     - 0.99982
     - 0.897
   * - ff, -40 C
     - 0.99984
     - 0.99969
     - 0.99922
     - 0.705
   * - ff, 27 C
     - 1.0067
     - 1.0004
     - 1.0000
     - 1.003
   * - ff, 85 C
     - 1.476
     - 1.037
     - 1.0029
     - 1.249

At ff and 85 C with 1.98 V the ratio is 1.514, 1.039 and 1.003. This is the hot error of the device choice above. As drawn, the cell's ratio at ff and 85 C is 3.7 % high at 1 nA and 48 % high at 100 pA.

Output compliance
~~~~~~~~~~~~~~~~~

At ss and -40 C with 1.62 V, da sits near 1.0 V to 1.15 V, so the output cascode leaves saturation once iout rises above about 1.0 V. With iout held at 1.1 V, 1.2 V and 1.27 V the ratio at 10 nA fell to 0.9954, 0.9715 and 0.8289 (the same deck with the load voltage changed). The nMOS mirror's input sits at 1.27 V at 10 nA at that corner (its headroom of 0.354 V in the shifted-source mirror note), so the two mirrors in series lose accuracy there. The front end has to hold the pMOS output lower, or take a larger shift at that corner.

Not run
~~~~~~~

We have not run a small-signal study of the loop, a mismatch run of the cell itself, or signoff's spec rows, because no bench or row names this cell yet.

matched_pair
------------

The matched pair is two equal nfet_01v8 devices, A and B, with a common source and a drain and a gate of their own. Each device is split into fingers, and the fingers of A and B are placed in one row in an order that cancels a linear gradient along it. The row sits inside a closed p-tap ring on VSS, which is the body of both devices. We will use the pair for the common-centroid Ma and Mb of the mirror and for the comparator's input pair.

.. image:: images/matched_pair.png
   :width: 100%

.. list-table::
   :header-rows: 1

   * - port
     - function
   * - da, db
     - drains of A and B
   * - ga, gb
     - gates of A and B
   * - s
     - common source
   * - VSS
     - body, on the p-tap ring

The generator is ``matched_pair(w, l, fingers, order, dummies, polarity, picoampere_nets)``. CI builds one cell with the defaults.

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
     - matched_pair in CI
   * - w
     - gate width of each device (um)
     - 4
   * - l
     - gate length (um)
     - 8
   * - fingers
     - fingers of each device
     - 4, of 1 um each
   * - order
     - abba or interdigitated
     - abba
   * - dummies
     - dummy fingers at each end of the row
     - 1
   * - polarity
     - n only
     - n
   * - picoampere_nets
     - nets listed for the guard-ring check
     - da, db, ga, gb

The width of a finger (w / fingers) must be at least 0.42 um and l at least 0.15 um, both on the 5 nm grid. The abba order needs an even number of fingers. A value past any of these limits raises a ValueError whose message starts with the parameter's name. Polarity "p" raises as well, because a pfet pair needs an n-well body and an n-tap ring with a port of its own, which no cell asks for yet.

The schematic is written from the same parameters with one instance per finger (ma0 to ma3 and mb0 to mb3 in CI), each of w / fingers by l, and no multiplier. It leaves the dummies out.

Layout
~~~~~~

In the abba order the fingers run A B B A and B A A B in turn. Because A and B share their source, the fingers of each group of four share one strip. Each group begins and ends on the drain that the previous group did not, so da and db each get two strip ends and one shared piece, and both carry exactly the same junction. For the CI cell:

::

   finger       A    B    B    A       B    A    A    B
   diffusion  da   s   db    s   da  db   s   da    s   db

The gates of A are contacted below the diffusion and strapped in li to one met1 wire (ga), and the gates of B likewise above it (gb). Every source and drain column drops in met1 to a channel of met2 tracks below the row, where the ports are labelled. Inside a strip the gate pitch is l + 0.28 um. Where l is shorter than the 0.33 um gate pad, the pads set the spacing instead, and A next to B sits closer than A next to A. Each group of four is symmetric about its own middle, so this does not move the centroids.

In the interdigitated order (A B A B ...) the drain of A would meet the drain of B at every second boundary. Each A B pair is therefore a strip of its own (da, A, s, B, db), and a device of N fingers takes N strips. For the CI size this costs:

- two more breaks than abba, of 0.52 um each (two diffusion ends of 0.265 um and a spacing of 0.27 um, in place of a shared 0.28 um), so the cell is 1.04 um longer and 483.5 um² in place of 477.8 um²
- four diffusion ends on each drain, 1.06 um² of junction on da and on db, against 0.81 um² on each in abba
- a centroid error of one gate pitch (l + 0.28 um), because B sits one pitch to the right of A in every strip

Each dummy is a finger of the same w and l on a diffusion strip of its own, with its gate, source and drain tied to VSS. The outer gates of the row therefore see a poly neighbour at 0.8 um where the inner gates see one at 0.28 um. Magic extracts ten nfets from matched_pair, two of them with every terminal on VSS, and lvs matches the schematic's eight. This shows that signoff's lvs drops shorted dummies.

Centroid error
~~~~~~~~~~~~~~

The generator reads the gates (poly over diffusion) back from the drawn layout and traces the poly of each gate through licon, li, mcon, met1 and via to a labelled net. It takes the area-weighted centre of the gates on ga and of those on gb, and the centroid error is the distance between the two centres along the row. A gate that reaches no label, or two, fails, as does a layout with no gate on ga or on gb. ``make build`` prints the error in one line, and ``smidgen.centroid.drawn_centroid_error`` returns it.

.. list-table::
   :header-rows: 1

   * - order
     - fingers
     - l (um)
     - centroid error (um)
     - run
   * - abba
     - 4
     - 8
     - 0.000
     - ``make build`` on commit 0f1b2ed
   * - interdigitated
     - 4
     - 8
     - 8.280
     - ``make test`` (hand value 8 + 0.28 um)

Results
~~~~~~~

``signoff run -v signoff/smidgen.toml --only drc,lvs,pex`` on commit d02560f gave:

.. list-table::
   :header-rows: 1

   * - check
     - result
   * - drc
     - no violation (KLayout deck and Magic full rules)
   * - lvs
     - match, with the dummies dropped
   * - pex
     - 48.705 fF of wiring
   * - area
     - 477.76 um² (86.55 um by 5.52 um)

The lvs line reads "8 devices and 6 ports match", where the devices are the two merged nfets and six port cells. The whole run (``signoff run signoff/smidgen.toml``) on the same commit ends SIGNOFF OPEN on the front-end rows that are pending, and notes that no bench measures matched_pair.

Drain leakage
~~~~~~~~~~~~~

In the abba row da and db each carry 0.81 um² and 7.62 um of junction (the ad, pd, as and ps of the extracted netlist). At 85 C this leakage is of the order of the signal at the mirror's 1 pA floor, so the two drains must leak alike. We held both devices off (gates at 0 V, s at 0.3 V, drains at 0.8 V) at tt with the study deck pair_leakage on the extracted cells:

.. list-table::
   :header-rows: 1

   * - temperature (C)
     - abba, da (pA)
     - abba, db (pA)
     - interdigitated, da and db (pA)
   * - 27
     - 0.006
     - 0.006
     - 0.008
   * - 85
     - 1.34
     - 1.34
     - 2.01

The abba figures come from this deck on commit 0f1b2ed. ``make study-pair-leakage`` extracts the cell with ``signoff extract`` and runs the deck at tt, and it gave the same figures after the four primitives were merged. The interdigitated figures come from the same deck on a cell built with order "interdigitated" and extracted through a scratch sign-off configuration that is not committed.

A single abba strip (A B B A A B B A) would have given da both ends of the row, 0.81 um² against 0.56 um² on db, and drains that differ by 0.67 pA at 85 C in the same deck. The mirrored groups cost one break (0.52 um) and remove that difference. With a finger count of 2 plus a multiple of four, the last group stays unpaired and its drains differ again. No mismatch simulation of the pair was run.

mim_array
---------

C_int (1 pF, on the ramp) and C_res (5 pF, the reservoir) are two groups of one array of cap_mim_m3_1 units. The swing is set by their ratio, so both are built from the same unit in the same array, and each group is placed point-symmetric about the array centre. The generator ``mim_array`` draws the unit itself (met3 bottom plate, capm top plate, via3 from the top plate to met4) and writes the schematic apart from the layout, one instance per unit and no multiplier.

.. image:: images/mim_array.png
   :width: 100%

Unit
~~~~

The kit's model at tt gives C = sw_cap_mim_ca (w + dw) (l + dw) with w and l in um, where sw_cap_mim_ca is 2 fF/um² and sw_cap_mim_dw is 0.15 um (the nominal capacitor parameters, which the tt section of the combined model library includes). A square top plate of 5.44 um gives 62.496 fF, so 16 units give 999.94 fF and 80 units give 4,999.70 fF. The next size on the 5 nm grid, 5.445 um, would give 1,001.7 fF for 16 units. The CI array therefore uses 5.44 um by 5.44 um.

All units share one met3 bottom plate, which encloses every top plate by at least 0.43 um. A unit's top plate is contacted by via3 under a met4 pad of 1.0 um by 0.805 um at the edge where the unit's stub leaves. We do not cover the plates with met4. Magic adds the fringe of every met4 edge to the bottom plate and the side coupling between met4 shapes, and in the first version of this branch (commit 2515c81), with met4 over whole plates, C_int carried 184 fF (18 %) of wiring capacitance in ``signoff extract signoff/smidgen.toml mim_array``.

Units are 0.9 um apart in both directions. This is capm.2a (0.84 um) raised to hold a 0.3 um met4 track with 0.3 um of met4 spacing on each side. The smallest unit is 1 um (capm.1). A smaller ``unit_w`` or ``unit_l`` raises an error that names it.

Order
~~~~~

The common-centroid order walks the lower half of the grid row by row, each row the other way from the one below, and gives each cell to the group that is furthest behind its own share. The cell's image through the array centre goes to the same group, so every group's centroid is the centre. Only a grid of odd rows and odd columns has a centre cell, and it takes the one group of odd count. Counts that do not fit this rule raise an error that names ``groups``. The plain order ``rows`` fills the rows from the bottom left, group by group, and is there to give the centroid error something to show.

The CI array is 8 rows by 12 columns of real units inside a ring of dummies (I is C_int, r is C_res, d is a dummy, top row first):

.. code-block:: text

   d d d d d d d d d d d d d d
   d r r r I r r r r r I r r d
   d r r I r r r r r I r r r d
   d r r r I r r r r r I r r d
   d r r I r r r r r I r r r d
   d r r r I r r r r r I r r d
   d r r I r r r r r I r r r d
   d r r r I r r r r r I r r d
   d r r I r r r r r I r r r d
   d d d d d d d d d d d d d d

The generator prints the centroid error, the largest distance between the centroids of any two groups, when the cell is built, and ``array_centroid_error`` returns it. ``python -m smidgen.build mim_array`` on commit 2463dd0 prints 0.0000 um for the common-centroid order. The rows order of the same array gives 25.870 um (the test's hand value, c_int at 4.5 and 0.25 pitches and c_res at 5.7 and 4.15 pitches of 6.34 um).

Routing
~~~~~~~

Every unit reaches a met4 track in the gap on one side of it, over its own plate only. The gaps between rows alternate between the two groups, so each row can reach both. The smaller group takes the odd gaps, which are the fewer when the number of rows is even. The first group's tracks are joined by a spine at one side of the real units and the second group's at the other. A track runs only from its spine to its farthest stub, so no track passes over a unit or a dummy, and none meets the other group's spine. A test checks both on the drawn layout.

The tracks may run in the row gaps or in the column gaps. Column tracks are drawn as row tracks of the transposed grid and mirrored about the diagonal. By default the generator draws both and keeps the one that gives the smallest group the shorter wiring outside the top plates. In the CI array the C_int units fall in pairs of neighbouring columns, so column tracks need only two C_int tracks and were chosen. With tracks in the row gaps (``tracks="rows"``) the extracted C_int was 1,059.47 fF, 5.95 % over the hand value, against 3.46 % with column tracks. That figure came from the simulation of the extraction test, run on commit 2463dd0 on the array built with ``tracks="rows"`` in place of the CI array.

Each dummy has the same top plate and pad as a unit, and a via3 row just outside its top plate ties the pad to the bottom plate. Signoff's LVS drops devices whose terminals are shorted (Magic extracts all 140 units, 44 of them with both plates on VSS, and 96 are matched), so the schematic holds no dummies. ``dummy_width`` draws a ring narrower than a unit across the ring. The CI array keeps full units.

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - port
     - metal
     - function
   * - c_int
     - met4, pin at the left end of its spine along the bottom
     - top plates of the 16 C_int units, the ramp
   * - c_res
     - met4, pin at the left end of its spine along the top
     - top plates of the 80 C_res units, the reservoir
   * - VSS
     - met3, pin at the lower left corner
     - the bottom plate and the dummies' top plates

The picoampere net is c_int. The cell has no substrate tie, so Magic extracts the bottom plate's 84 fF to the substrate onto a node of its own (untied_substrate).

Results
~~~~~~~

``signoff run -v signoff/smidgen.toml --only drc,lvs,pex`` on commit 2463dd0 passes drc (no violation in the KLayout deck or Magic's full rules), lvs (96 devices and 3 ports match) and pex for mim_array. Its figures are mim_array.area_um2 = 5,621.3 um² (88.72 um by 63.36 um, the extent of the bottom plate) and mim_array.wiring_fF = 214.12 fF.

The test ``tests/test_mim_extracted.py`` runs ``signoff extract signoff/smidgen.toml mim_array`` and simulates the extracted netlist in ngspice at tt and 27 C with the kit's model library. Each group is driven alone with 1 V at 1 MHz while the other ports are held at ground. ``pytest -s tests/test_mim_extracted.py`` on commit 2463dd0 printed:

.. list-table::
   :header-rows: 1

   * - port
     - extracted (fF)
     - hand value (fF)
     - difference
   * - c_int
     - 1,034.50
     - 999.94
     - +3.46 %
   * - c_res
     - 5,098.56
     - 4,999.70
     - +1.98 %

The test allows 10 %, so a halved or swapped group fails it. The differences are the array's own wiring. On c_int it is part of C_p in the swing formula, and on c_res it adds to C_res. Magic gives C_int 29.2 fF to the bottom plate, 3.0 fF to C_res and 2.3 fF to the substrate, and C_res 85.8 fF to the bottom plate and 10.0 fF to the substrate (``signoff extract signoff/smidgen.toml mim_array`` on commit 2463dd0).

Other arrays
~~~~~~~~~~~~

``python tests/cases/mim_array/variants.py`` writes each of the arrays below in place of the CI array's build, runs ``signoff run -v signoff/smidgen.toml --only drc,lvs`` on it, and rebuilds the CI array at the end. On this branch every one passed drc and lvs. The groups are c_int 16 and c_res 80 of 5.44 um units unless given.

.. list-table::
   :header-rows: 1

   * - array
     - area (um²)
   * - no dummy ring, column or row tracks
     - 3,896.9
   * - ``dummy_width=2.0``
     - 4,622.3
   * - ``dummy_width=1.0``, row tracks
     - 4,349.7
   * - row tracks, or the rows order
     - 5,621.3
   * - 4 and 12 units of 1 um
     - 129.05
   * - 4 and 12 units of 3.2 um by 4.7 um in 2 rows, row or column tracks
     - 915.87
   * - the same with ``dummy_width=1.5``
     - 599.46
   * - one group of 12, row or column tracks
     - 1,203.1
   * - 5 and 10 units of 2 um by 3 um in 3 rows (a centre cell), row or column tracks
     - 394.26
   * - 14 and 70 units in 7 rows
     - 5,058.8

Limits
~~~~~~

- The gap routing takes one or two groups. A third group raises an error that names ``groups``.
- The CI array takes 5,621 um², above the 4,500 um² that the plan gives C_int and C_res, because of the full dummy ring and the 0.9 um spacing. A 2 um ring would take 4,622 um².
- No mismatch simulation of the ratio was run. The kit's mismatch term of the capacitor model was not used.

splitter_ladder
---------------

The splitter is the nMOS current ladder of the femtoampere paper (section IV, Fig. 4). All gates share one net g, so the ladder divides current like a conductance ladder whose conductances are the unit counts. The input current is pulled out of node n1 (port iref), and every output and dump is held at one drain level, the ramp's mid level of about 1.0 V. Each of the eight nodes has an output branch, a link of one unit to the next node, and the last node has a one-unit termination to dump. For a step of exactly 10 the link would be 10/9 of a unit. Like the paper, we draw it as one unit, so each step is about 10.9.

.. image:: images/splitter_ladder.png
   :width: 100%

.. list-table::
   :header-rows: 1

   * - branch
     - from
     - to
     - units
   * - output of code 7 to code 0
     - n1 (iref) to n8
     - out7 to out0
     - 9 at every node
   * - link
     - node k
     - node k + 1
     - 1
   * - termination
     - n8
     - dump
     - 1

The generator ``splitter_ladder(bits=3, unit_w=1.0, unit_l=8.0, output_units=9, link_units=1, termination_units=1)`` builds the ladder description once (``ladder_units`` in smidgen/splitter_sizes.py). The layout, the schematic and the design ratios all take their unit counts from it. The schematic writes one nfet_01v8 instance per unit, 80 in all, with drains on the outputs, dump and the deeper node. The picoampere nets are iref, n2 to n8 and out0 to out7.

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - port
     - function
   * - iref
     - node n1, 1 nA pulled out in use
   * - g
     - common gate
   * - out0 to out7
     - output of each code, held at the drain level by its switch
   * - dump
     - termination, held at the drain level
   * - VSS
     - bodies and the p-tap ring

The switches are not part of this cell.

Unit size
~~~~~~~~~

The unit is nfet_01v8 of W = 1 um and L = 8 um. Its area of 8 um² equals that of the plan's 2/4 pair, whose ratio sigma was 5.3 %, so one unit has a sigma of about 3.7 %. The links are single units, so we expect the error of the lowest code to build up over seven steps to about 10 % (one sigma). The junction leakage of a node grows with its diffusion width and not with L, so we take the width down to 1 um and the length up to 8 um for matching.

We also ran a 2/4 unit, which has the same gate area, through the same drc, lvs, pex and bench on commit a17c477, from a scratch configuration that is not committed. It is smaller (2,300 um²) but leaks about twice as much. At tt and 27 C, code 3 then reads 1.40 times its design current instead of 1.20, and at 85 C code 5 reads 1.92 times instead of 1.48.

Layout
~~~~~~

Each node is one row of fingers with the common gate, drawn by ``mos_row``. A row holds the link, the nine output fingers that alternate between the node and its output, and a dummy on VSS at each end. Neighbours share their diffusion, so an output has five drain diffusions, and a node has five source diffusions in its own row and one in the row below. Each row has a met2 channel below it, routed with the channel router of the shifted-source mirror. A met1 spine on the left carries g through every channel and each node from its own row to the row below. A p-tap strip that joins the ring on the right splits the eight rows into two groups of four, because Magic's LU.2 rule (n-diffusion within 15 um of a p-tap) failed for the middle rows without it. A closed p-tap ring on VSS surrounds the cell.

The cell measures 103.95 um by 33.11 um, and signoff gives ``splitter_ladder.area_um2`` = 3,441.8 and ``splitter_ladder.wiring_fF`` = 416.9. ``signoff run -v signoff/smidgen.toml --only drc,lvs,pex`` passes drc, lvs (80 devices and 12 ports) and pex on commit a17c477.

Bench
~~~~~

``benches/splitter_dc.sp`` runs the extracted ladder alone in one ``.op``. It pulls 1 nA out of iref, holds each output and dump at 1.0 V through its own 0 V sense source, and prints each branch current in pA (``i_code7_pa`` to ``i_code0_pa``, ``i_dump_pa``), ``v_iref`` and the deepest node ``v_n8``. It writes the same point to splitter_dc.txt, from which its post (``python3 -m smidgen.splitter_measure``) prints ``code_error_factor`` and ``worst_code`` against the design currents of the drawn ladder for the input current of the run. The gate is held at 0.7 V. That puts iref at 0.31 V at tt and 27 C, about the shift voltage VSN, so the sink that pulls iref in the front end keeps its headroom. The deepest node n8 then sits at 0.64 V, 0.36 V below the drain level, so every output unit stays in saturation. The ratios hardly depend on the gate (code 4 moves by 6 % from 0.5 V to 0.9 V of gate, while iref moves from 0.15 V to 0.48 V).

``signoff run`` runs a bench only for a row that uses it, so signoff/smidgen.toml holds the stretch row splitter_cell_codes on the ladder alone: the code error factor of codes 0 to 7 at most 1.5 (the definition of the front end's splitter_codes row), at tt, ss and ff by -40, 27 and 85 C. Being a stretch row it gates nothing, and every sign-off run prints it. The post script ``python3 -m smidgen.splitter_measure`` computes the factor and the worst code from the bench's table with the design currents below.

Results
~~~~~~~

The design current is the ideal division of the drawn ladder from ``design_currents`` (smidgen/splitter_ratios.py) for 1 nA in. The measured current comes from ``signoff sim signoff/smidgen.toml splitter_dc --corner tt`` on commit 475532c, on the extracted netlist, at 27 C. The factor is max(measured/design, design/measured), as in ``code_factors``. The bench's post prints the largest one as ``code_error_factor`` (491.52 at code 0 in this run).

.. list-table::
   :header-rows: 1

   * - code
     - design (pA)
     - measured (pA)
     - factor
   * - 7
     - 908.3
     - 913.4
     - 1.01
   * - 6
     - 83.27
     - 79.13
     - 1.05
   * - 5
     - 7.634
     - 6.877
     - 1.11
   * - 4
     - 0.6998
     - 0.6199
     - 1.13
   * - 3
     - 0.06415
     - 0.07685
     - 1.20
   * - 2
     - 0.005881
     - 0.02984
     - 5.07 (miss)
   * - 1
     - 0.0005391
     - 0.02548
     - 47.3 (miss)
   * - 0
     - 0.00004901
     - 0.02409
     - 492 (miss)

The dump carries 0.003348 pA against a design of 0.0000054 pA.

Codes 2, 1 and 0 miss the factor of 1.5. Every output reads a floor of about 24 fA, which swamps the design currents of 5.9 fA and below. Two parts make up that floor. The simulator's gmin of 1e-15 S sits across every junction, so about 1 fA flows through it at each output drain at 1 V, and 0.3 fA to 0.6 fA at each source junction of the nodes, whose current the outputs then supply. The rest is the kit's junction leakage of the same diffusions. The same generated deck, run in ngspice outside sign-off with gmin set to 1e-18 S, reads a floor of 8.7 fA and leaves code 3 at 1.05, so gmin accounts for about 15 fA of the floor. Codes 2 to 0 still miss there, on the kit's junction leakage alone.

Codes 6 to 4 read 5 % to 13 % low. The output units see the full drain level while the links see only the step between two nodes, so the drain-voltage dependence of the kit's model gives the outputs a larger share than the conductance ladder does. With the drain level at 0.7 V (``--at vdrain=0.7``) codes 7 to 4 fall within 3 % of design, and at 1.2 V code 4 reads 0.81 of design.

Twenty mismatch samples of the same bench (``--samples 20``, tt, 27 C) gave a sigma of 3.3 %, 4.7 % and 5.9 % for codes 6, 5 and 4. That is close to the 3.7 %, 5.2 % and 6.4 % expected from one, two and three single-unit links of the unit's sigma. Over codes 7 to 3 the largest factor of any sample was 1.39, at code 3, whose nominal factor of 1.20 already carries the leakage floor.

The same command with ``--at temp=85`` and ``--at temp=-40`` gave:

.. list-table::
   :header-rows: 1

   * - code
     - measured at 85 C (pA)
     - factor at 85 C
     - measured at -40 C (pA)
     - factor at -40 C
   * - 7
     - 914.5
     - 1.01
     - 917.1
     - 1.01
   * - 6
     - 85.08
     - 1.02
     - 76.05
     - 1.09
   * - 5
     - 11.32
     - 1.48
     - 6.296
     - 1.21
   * - 4
     - 4.750
     - 6.79 (miss)
     - 0.5328
     - 1.31
   * - 3
     - 4.116
     - 64.2 (miss)
     - 0.05708
     - 1.12
   * - 2
     - 4.053
     - 689 (miss)
     - 0.01810
     - 3.08 (miss)
   * - 1
     - 4.029
     - 7,470 (miss)
     - 0.01485
     - 27.5 (miss)
   * - 0
     - 3.848
     - 78,500 (miss)
     - 0.01410
     - 288 (miss)

At 85 C the junction leakage of the nodes and outputs (0.84 pA per um² and 0.18 pA per um) gives a floor of about 4 pA, so codes 4 to 0 miss and code 5 holds with little margin. At -40 C the floor of 14 fA is almost all gmin, and the step error of the upper codes grows to 9 % a step.

dnw_guard_ring
--------------

Every picoampere net lies inside deep n-well and inside a closed p-tap ring. The guard ring is that island: a p-tap ring on VSS just outside the inner box, in the isolated p-well, and around it an n-well ring that ties the deep n-well through a closed n-tap ring on a given net. The p-tap ring takes the surface leakage and the substrate noise of the logic before they reach a signal node. ``draw_dnw_guard_ring(drawing, inner, well_net="VDD", substrate_net="VSS")`` in smidgen/dnw_ring.py draws it around any box, and ``dnw_guard_ring(inner_width=20.0, inner_height=20.0, well_net="VDD")`` builds the cell alone.

.. image:: images/dnw_guard_ring.png
   :width: 60%

Outward from the inner box, every width comes from the rules module:

.. list-table::
   :header-rows: 1

   * - step
     - um
     - rule
   * - p-tap ring, contacted, with met1
     - 0.41
     - licon.7 on both sides of a licon
   * - p-tap to the n-well hole
     - 0.13
     - difftap.11
   * - n-well hole to the n-tap ring
     - 0.18
     - difftap.10
   * - n-tap ring, contacted, with met1
     - 0.41
     - licon.7
   * - n-well hole to the deep n-well edge
     - 1.03
     - nwell.6
   * - n-well past the deep n-well edge
     - 0.40
     - nwell.5

The n-well ring is 1.43 um wide. The p-tap and n-tap rings lie 0.31 um apart, above the 0.27 um tap spacing, and their implants do not overlap. Any inner box of positive size gives a deep n-well above its 3 um width, and an empty box raises a ValueError. The well net and the substrate net must differ.

The cell's ports are VDD on the n-tap ring and VSS on the p-tap ring, each labelled on the bottom side of its met1. Its schematic holds the two ports and no device. ``signoff run -v signoff/smidgen.toml --only drc,lvs,pex`` on commit 5c69f9a passes drc and pex (573.1 um², 139.5 fF of wiring), but lvs stops with "the schematic holds no device", because the sign-off refuses a cell with no device. That item is a 'tool:' row of signoff/pending. The ring's own test in tests/test_island.py stands in: each tap ring is one closed piece of tap and of met1 with one hole, its port label lies on it, and the two rings touch nowhere. The same ring passes lvs inside mirror_island.

Magic names the substrate outside the island untied_substrate, because the cell has no substrate tap of its own. In the front end the substrate is tied by the p-tap rings of the logic around the island.

mirror_island
-------------

mirror_island is the nMOS shifted_mirror drawn inside a guard ring on VDD, as the front end's picoampere core will hold it. The mirror's own substrate ring becomes the island's p-tap ring, so the cell has exactly one p-tap ring around the mirror. Ma, Mb, their cascodes, the tail and the bias diode sit in the isolated p-well. The follower's own deep n-well merges with the island's, so its n-tap ring and the island's n-well ring are both on VDD. The VDD track of the upper channel runs on met2 over the p-tap ring and drops onto the n-tap ring on the left. The follower's n-well keeps the 1.27 um n-well spacing (nwell.2a) from the island's n-well ring, so the island leaves 0.73 um between its content and the p-tap ring at the top and on the right, where the bare mirror leaves 0.3 um. The schematic is the mirror's, renamed.

.. image:: images/mirror_island.png
   :width: 100%

The generator lists iin, G, da0, da1, db0, db1 and iout as picoampere nets. Each carries a text in the top cell: iin and iout their port labels, G a text on its met2 track, and each uncontacted node between a mirror finger and its cascode a text on the diffusion (65/6, which Magic reads as the net's name). These texts have no pin, so they are not ports. The bare shifted_mirror now carries the same texts. Only a cell that holds its own island writes ``build/netlist/CELL.picoampere``. A primitive hands its list to the island that holds it, so mirror_island is the one cell that CI checks today.

On commit 5c69f9a, ``signoff run -v signoff/smidgen.toml --only drc,lvs,pex`` passes drc, lvs (12 devices and 7 ports) and pex, with 1,316.4 um² and 374.2 fF of wiring. The added wiring over the bare mirror's 86.1 fF is the rings' metal and the deep n-well on VDD and VSS. On the picoampere nets it is unchanged (iin 15.6 fF and G 37.5 fF, against 15.7 fF and 36.8 fF).

The mirror's DC results in the island are in the shifted-source mirror note, under "Mirror in its island".

Guard-ring check
----------------

Extraction gives only R and C, so a missing ring can fail only our own check. ``python -m smidgen.guard_ring GDS --nets NETS --schematic SPICE`` reads a cell's GDS, its list of picoampere nets and its schematic. It traces each net with KLayout's LayoutToNetlist through the kit's connectivity: source and drain diffusion (diffusion less poly), tap, poly, licon, li, mcon, met1 to met5 and their vias, and the MiM top plate (capm) through via3 to met4. A via3 over capm joins the top plate and never the met3 under it. Wells are not traced. Every drawn finger is extracted as a three-terminal MOS device, and a capm plate over met3 as a capacitor, so that the check can count device terminals.

For every listed net it requires:

- a text of the net's name in the top cell, on a label purpose (or on diffusion for an uncontacted node), lying on a traced shape
- the net's name among the nets of the schematic's top subcircuit
- every shape of the net inside deep n-well
- every shape of the net inside the hole of a closed p-tap ring, where p-tap is tap with p+ implant outside n-well, and the ring itself lies inside deep n-well; a closed n-tap ring or a substrate ring outside the island cannot stand in for a cut p-tap ring
- at least as many device terminals in the layout as the flattened schematic gives the net (drain, gate and source of a MOS, both plates of a MiM, two ends of a resistor, three terminals of a pnp)

It prints each net's shapes per layer and its terminals in the layout and in the schematic, then each problem, and its last line is ``guard ring: PASS CELL`` or ``guard ring: FAIL CELL`` (exit status 1). A missing or unreadable input, an empty net list, a schematic line it cannot parse, a device model it does not know or a missing subcircuit stop it with ``guard ring: cannot run:`` and exit status 2. ``make guard-ring`` runs it on every ``build/netlist/*.picoampere`` file and fails when there is none. CI runs it after the unit tests, and a failure fails CI.

On commit 5c69f9a, ``make guard-ring`` gives for mirror_island:

.. list-table::
   :header-rows: 1

   * - net
     - shapes
     - terminals, layout
     - terminals, schematic
   * - iin
     - 54
     - 10
     - 3
   * - G
     - 150
     - 13
     - 6
   * - da0, da1, db0, db1
     - 1 each (diffusion)
     - 2 each
     - 2 each
   * - iout
     - 15
     - 2
     - 2

By hand, iin is the drain of the two Mca fingers and the gate of the follower. The follower is one schematic device of 40 um but eight drawn fingers, so the layout shows 2 + 8 = 10 terminals against 3. G is the gate of the two Ma and two Mb fingers, the source of the follower and the drain of the tail: 6 in the schematic, and 4 + 8 + 1 = 13 in the layout, where each follower finger has one source on G. Each da and db node is the drain of a mirror finger and the source of its cascode (2), and iout is the drain of the two Mcb fingers (2). Every count agrees with the hand count.

The mirror repairs of commit 79acef5 (Ma and Mb at 12/8, three copies of Mt, and the MiM Cc from iin to VSS, see the shifted-source mirror note) add terminals on both nets. ``make guard-ring`` then counts 11 terminals on iin in the layout against 4 in the schematic (the top plate of Cc adds one to each), and 15 against 8 on G (two more tail copies). The other nets are unchanged. In the sign-off run of the same commit mirror_island passes drc, lvs (15 devices and 7 ports) and pex, with 2,119.3 um² and 586.5 fF of wiring.

Unit cases
~~~~~~~~~~

Each case is a small layout drawn at test time by tests/cases/guard_ring/islands.py into build/tests/guard_ring/, with its net list and schematic. The island has a deep n-well, an n-well ring with its n-tap ring, a closed p-tap ring, one nfet on iin, G and iout (its schematic reached through a subcircuit), and a two-gate stack whose middle node is named on the diffusion.

.. list-table::
   :header-rows: 1

   * - case
     - result
   * - clean island, with the terminals and shapes of every net
     - passes
   * - a wire that ends exactly on the deep n-well edge
     - passes
   * - MiM plates as listed nets, one terminal each
     - passes
   * - the p-tap ring with one side removed
     - fails, outside every closed p-tap ring
   * - a 1 um gap in the p-tap ring inside the closed n-tap ring
     - fails, outside every closed p-tap ring
   * - a cut p-tap ring with a closed substrate ring outside the deep n-well
     - fails, outside every closed p-tap ring
   * - G with no label
     - fails, no label
   * - a label on no shape
     - fails, label on no shape
   * - a net that the schematic does not have
     - fails, not a net of the schematic
   * - a wire 5 nm past the deep n-well edge
     - fails, outside deep n-well
   * - a schematic that gives iin and G one more terminal
     - fails, fewer terminals
   * - G routed on met2 over the ring to a via outside, with no label there
     - fails, outside every closed p-tap ring
   * - a missing GDS, an empty net list, a garbled schematic line
     - cannot run
   * - the command line on the clean island and on the gate jumper
     - exit status 0 and 1, last line PASS and FAIL

The pair of edge cases needs a wire near the deep n-well edge that still lies inside the p-tap ring, so these two cases draw a 2 um hole in the deep n-well inside the ring, which no real island has. The wire that ends on the edge passes, because touching counts as inside. A wire that stops one grid step short of the edge is not drawn.

Faults
~~~~~~

Two planted faults in signoff/smidgen.toml patch a copy of mirror_island's generator, rebuild it (``make build``) and run ``make guard-ring``, which must fail:

.. list-table::
   :header-rows: 1

   * - fault
     - patch
     - the check prints
   * - ring_segment_deleted
     - tests/faults/ring_segment_deleted.patch cuts the right side of the p-tap ring away (tap, contacts, li and met1)
     - every net: shapes outside every closed p-tap ring
   * - gate_jumper_unlabelled
     - tests/faults/gate_jumper_unlabelled.patch carries G's met2 track over both rings to a via and met1 pad 2 um outside the island, with no text there
     - G: 3 shapes outside deep n-well, and outside every closed p-tap ring

``signoff run -v signoff/smidgen.toml --only faults`` on commit 5c69f9a caught both. When the front end is drawn, the faults move to its core.

Known limits
~~~~~~~~~~~~

- Wells are not traced. A net reaches a well only through a tap, and every tap on a listed net is itself a traced shape that must lie inside the island.
- The check does not ask which net the p-tap ring is on. A ring on a listed net would fail anyway, because its own shapes cannot lie inside its own hole. No unit case draws this.
- The front end has two islands joined by the ramp, which must cross between them over a VSS shield. The check does not yet allow that bridge. It comes with the front end, and signoff/pending keeps the row.

Shifted-source mirror
=====================

The nMOS shifted-source mirror copies the sensor current that is sourced into iin and sinks the copy from iout. Ma and Mb have their sources on the shift net VSN (about 0.3 V), so their common gate G can fall below their sources at femtoampere inputs and turn them fully off. A source follower Mf drives G from iin. Both Ma and Mb are cascoded from one bias vcas, so that both drains sit at vcas less a cascode Vgs whatever the output voltage. The follower still senses iin at the top of Ma's cascode.

Circuit
-------

.. list-table::
   :header-rows: 1

   * - device
     - connection (d, g, s, b)
     - W/L (um)
     - reason
   * - Ma, Mb
     - da or db, G, VSN, VSS
     - 4/8 in two fingers
     - ratio sigma of about 2.5 % at 100 pA
   * - Mca, Mcb
     - iin or iout, vcas, da or db, VSS
     - 4/2 in two fingers
     - holds da and db together, so the ratio stays flat from 100 pA to 10 nA
   * - Mf
     - VDD, iin, G, G
     - nfet_01v8_lvt 40/1 in eight fingers
     - follower in its own isolated p-well tied to its source, sets the input headroom
   * - Mt, Mn
     - G or ibias, ibias, VSS, VSS
     - 1/4
     - 50 nA follower tail, mirrored from ibias
   * - Mr
     - vcas, vcas, VSN, VSS
     - 0.5/8
     - cascode bias diode, 20 nA from vcas

Ports are VDD, VSS, VSN, iin, iout, ibias and vcas. The bench feeds ibias with 50 nA and vcas with 20 nA, and holds VSN at 0.3 V. In the front end these come from the specific-current extractor and the shift generator. The cell draws 70 nA of bias in all.

The follower sets the headroom, because v(iin) = VSN + Vgs(Ma) + Vgs(Mf) and Ma is fixed by mismatch. ``make study-follower`` compares three followers on the schematic at 10 nA, 1.62 V, ss and -40 C, the worst point of the own row mirror_cell_headroom (at least 0.3 V). A plain nfet_01v8 of 2/1 leaves 0.164 V, a plain one of 300/1 leaves 0.322 V, and the low-Vt device of 40/1 leaves 0.360 V (0.354 V after extraction). Its gate capacitance on iin is about 0.35 pF and mostly bootstrapped.

The cascode bias current trades the low-current error at 85 C against the drift at -40 C. At 85 C iin sits near 0.5 V at a few picoamperes, so Mca leaves saturation there, and a larger vcas pushes it further. We use 20 nA. ``signoff sim signoff/smidgen.toml mirror_dc --corner ff --at temp=T --at icascode=I`` on the extracted cell gave:

.. list-table::
   :header-rows: 1

   * - current into vcas
     - ratio_drift_pct at ff, -40 C
     - gain_error_pct at ff, 85 C
   * - 10 nA
     - 0.288
     - 0.890
   * - 20 nA
     - 0.117
     - 1.245
   * - 40 nA
     - 0.058
     - 1.636

Layout
------

Every finger of Ma is drawn in series with a finger of Mca in one diffusion strip, and likewise Mb with Mcb. The node between the two gates (da or db) has no contact and is only 0.21 um long, so its junction is as small as the rules allow. A unit reads VSN, Ma, da, Mca, iin, Mca, da, Ma, VSN. The A and B units alternate and share their VSN ends, and a dummy tied to VSS closes each end of the row. The drains iin and iout are the shared middle diffusions of their units, so the input and output sides carry equal junctions and their leakage cancels in the ratio. The schematic has one stack per finger, because the node between the series devices cannot be merged.

Mf sits in a deep n-well with an n-well ring on VDD and a p-tap on G inside it, under a low-Vt implant. The mirror's nfets sit in the substrate inside a closed p-tap ring on VSS. The cell measures 1,042 um² (63.7 um by 16.4 um) in the sign-off run below. The deep n-well island of the picoampere core is left to the front end.

Results
-------

All figures below come from ``signoff run signoff/smidgen.toml`` on commit 20e4932, on the extracted netlist, with gmin 1e-15 S and abstol 1e-16 A. The input is swept in quarter decades by one ngspice process per corner and temperature. The binding rows take a sweep from 10 pA, and the 1 pA figure comes from a second sweep in the same process. The output is held at V_lo (0.80 V). Gain error, its 1 pA form and drift are at 1.8 V. Headroom is at 1.62 V.

.. list-table::
   :header-rows: 1

   * - corner
     - temperature (C)
     - gain_error_pct
     - gain_error_1p_pct
     - headroom_v
     - ratio_drift_pct
   * - tt
     - -40
     - 0.143
     - 0.143
     - 0.392
     - 0.102
   * - tt
     - 27
     - 0.063
     - 0.085
     - 0.545
     - 0.050
   * - tt
     - 85
     - 0.839
     - withheld
     - 0.676
     - 0.038
   * - ss
     - -40
     - 0.135
     - 0.135
     - 0.354
     - 0.089
   * - ss
     - 27
     - 0.064
     - 0.064
     - 0.506
     - 0.047
   * - ss
     - 85
     - 0.493
     - withheld
     - 0.636
     - 0.034
   * - ff
     - -40
     - 0.153
     - 0.153
     - 0.433
     - 0.117
   * - ff
     - 27
     - 0.061
     - 0.273
     - 0.585
     - 0.053
   * - ff
     - 85
     - 1.245
     - withheld
     - 0.716
     - 0.046

The limits are 20 % for gain_error_pct (mirror_cell_gain_error), at least 0.3 V for headroom_v (mirror_cell_headroom) and at most 0.5 % for ratio_drift_pct (mirror_cell_flatness). All three hold at every point. The largest gain error is at ff and 85 C, where Mca leaves saturation below about 30 pA.

Operating points at tt and 27 C from the same run:

.. list-table::
   :header-rows: 1

   * - input
     - v(iin) (V)
     - v(G) (V)
     - vcas (V)
     - Iout/Iin
   * - 100 pA
     - 0.896
     - 0.635
     - 0.927
     - 0.99988
   * - 10 nA
     - 1.072
     - 0.809
     - 0.927
     - 0.99937

The gain error at 10 nA, tt and 27 C from the sweep agrees with a separate ``.op`` of the same netlist at exactly 10 nA within 0.5 percentage points (tests/test_mirror_op.py, which runs both). With the output squeezed to 0.40 V, where the ratio sits about 2 % below unity, the two agree as well, so a factor of 2 or an inverted ratio cannot pass.

Gain error against input current
--------------------------------

``make mirror-plot`` runs mirror_dc at tt, ss and ff by -40, 27 and 85 C, each at 1.8 V and at 1.62 V, and writes the plot and the table below. Each curve joins the floor sweep below 10 pA to the main sweep, and a floor point whose v(iin) falls below VSN is left out.

.. image:: images/mirror_dc_gain.png
   :alt: gain error of mirror_dc against input current at nine corners and temperatures

.. include:: mirror_dc_table.rst

From 100 pA to 10 nA the gain error stays below 0.16 % at every point, and it is largest at 10 nA and -40 C. At 85 C it rises below 100 pA and peaks at 3.16 pA (1.79 % at ff), where iin sits lowest and Mca leaves saturation (see Circuit).

Crossings of the ranges
-----------------------

The specification allows a supply from 1.62 V to 1.98 V and a temperature from -40 to 85 C. We ran mirror_dc on the extracted cell at these crossings: ss at -40 C and 1.62 V, ff at 85 C at both supply ends, and the skewed corners sf and fs at both temperatures and both supply ends. The locked limits define no skewed corners, so ``signoff/crossings.toml`` adds sf and fs (nominal resistors and capacitors) to the sign-off configuration for this study. ``make study-crossings`` on commit 82f9647 made the table below. It prints the same figures and the range of v(iin) of each run.

.. list-table::
   :header-rows: 1

   * - corner
     - temperature (C)
     - supply (V)
     - gain_error_pct
     - gain_error_1p_pct
     - headroom_v
     - ratio_drift_pct
     - v(iin) from 10 pA (V)
     - rows not met
   * - ss
     - -40
     - 1.62
     - 0.136
     - 0.136
     - 0.354
     - 0.090
     - 1.060 to 1.266
     - none
   * - ff
     - 85
     - 1.62
     - 1.219
     - withheld
     - 0.716
     - 0.045
     - 0.587 to 0.904
     - mirror_cell_floor
   * - ff
     - 85
     - 1.98
     - 1.269
     - withheld
     - 1.081
     - 0.046
     - 0.584 to 0.899
     - mirror_cell_floor
   * - sf
     - -40
     - 1.62
     - 0.150
     - 0.150
     - 0.454
     - 0.117
     - 0.960 to 1.166
     - none
   * - sf
     - -40
     - 1.98
     - 0.149
     - 0.149
     - 0.818
     - 0.116
     - 0.957 to 1.162
     - none
   * - sf
     - 85
     - 1.62
     - 1.488
     - withheld
     - 0.737
     - 0.056
     - 0.567 to 0.883
     - mirror_cell_floor
   * - sf
     - 85
     - 1.98
     - 1.539
     - withheld
     - 1.101
     - 0.059
     - 0.563 to 0.879
     - mirror_cell_floor
   * - fs
     - -40
     - 1.62
     - 0.139
     - 0.139
     - 0.333
     - 0.090
     - 1.082 to 1.287
     - none
   * - fs
     - -40
     - 1.98
     - 0.138
     - 0.138
     - 0.696
     - 0.090
     - 1.078 to 1.284
     - none
   * - fs
     - 85
     - 1.62
     - 0.319
     - withheld
     - 0.615
     - 0.034
     - 0.688 to 1.005
     - mirror_cell_floor
   * - fs
     - 85
     - 1.98
     - 0.349
     - withheld
     - 0.979
     - 0.033
     - 0.684 to 1.001
     - mirror_cell_floor

Every binding row holds at every crossing. The headroom row mirror_cell_headroom is taken at 1.62 V, so its figures at 1.98 V are given for comparison only.

Headroom binds. Its least value is 0.333 V at fs, -40 C and 1.62 V, which is 21 mV below ss at the same point (0.354 V). The mirror is made of nMOS devices only, and in the PDK's fs corner the thresholds of nfet_01v8 and nfet_01v8_lvt rise by 27 mV, against 15 mV and 19 mV at ss. At 10 nA v(G) rises by 12 mV and the follower's Vgs by 9 mV from ss to fs. The margin to the 0.3 V limit is therefore 33 mV, not the 54 mV seen at the three locked corners.

The gain error is largest at sf and 85 C (1.539 % at 1.98 V). In sf the nMOS thresholds fall by 27 mV, more than at ff, so v(iin) sits lowest there (0.563 V at 10 pA) and Mca leaves saturation at the lowest currents. The supply moves the gain error by 0.052 points at most and the drift by less than 0.004 points, because in this bench VDD reaches the cell only through Mf and its well ring, and the bias currents come from ideal sources. The stretch row mirror_cell_floor holds at every crossing at -40 C and is withheld at every crossing at 85 C, where v(iin) falls to between 0.069 V and 0.101 V at 1 pA for the reason given in The 1 pA floor at 85 C.

Mirror in its island
--------------------

mirror_island holds the same mirror inside a deep n-well guard ring on VDD, as the front end's picoampere core will (see the primitives note, mirror_island). Its bench island_dc is mirror_dc with mirror_island as the device under test, written into build/benches/ by ``make build``. signoff/smidgen.toml holds its rows mirror_island_gain_error and mirror_island_headroom, with the limits of the bare mirror's rows, and the stretch row mirror_island_floor, so every sign-off run takes the extracted island through tt, ss and ff by -40, 27 and 85 C. ``make mirror-plot`` wrote the plot and the table below.

.. image:: images/island_dc_gain.png
   :alt: gain error of the mirror in its island against input current at nine corners and temperatures

.. include:: island_dc_table.rst

Every entry lies within 0.002 points of the bare mirror's table above. The island adds the deep n-well junction and the rings' metal on VDD and VSS only. On iin and G the extracted capacitance is unchanged within 0.7 fF, and the nMOS bodies are still on VSS through the p-tap ring, so the mirror itself sees the same circuit.

Loop stability
--------------

``make study-stability`` runs a small-signal Iout/Iin of the schematic with 2 pF of sensor capacitance on iin, at tt and 27 C, ss and -40 C, and ff and 85 C. The response has no peak above its low-frequency value at 10 nA or 100 pA at any of the three, so the follower's pole stays clear of the loop. The corner frequency at 10 nA is 20.6 kHz at tt and 27 C (1.3e5 rad/s), close to gm_a/C_D for gm_a of about 0.25 uS. At 100 pA it is 219 Hz.

Cascode on one side only
------------------------

``make study-cascode`` runs the mirror with a cascode on Mb alone and the output at V_lo, at tt and 27 C. Ma's drain then sits at iin (1.06 V at 10 nA) and Mb's at 0.43 V. The ratio falls from 0.954 at 100 pA to 0.911 at 10 nA, a drift of 4.7 %, against 0.050 % for the drawn mirror in the table above.

The 1 pA floor at 85 C
----------------------

At 85 C the reverse-biased n+ junctions of the picoampere nodes leak about 0.84 pA per um² of junction area and 0.18 pA per um of free edge, from the kit's diode models. The input side (iin and the two da nodes) carries about 1.5 pA of it. At a 1 pA input the loop cannot supply that, so iin falls to about 0.08 V, below VSN, and the floor sweep withholds gain_error_1p_pct at tt, ss and ff (the stretch row mirror_cell_floor). The binding rows are unaffected, because their sweep starts at 10 pA, where v(iin) stays at 0.58 V or more at every corner.

The attempts so far:

1. Mirror and cascodes in two rows joined by metal. The input side leaked about 3 pA, the loop collapsed up to 3.2 pA, and the output carried 2.96 pA at a 1 pA input.
2. Each finger stacked with its cascode, as drawn now. The input side leaks about 1.5 pA. The 1.78 pA point now holds within 1.1 % at ff and 85 C, and 1 pA still falls below VSN.

The leakage now scales with the total width of Ma and Mca, because the gaps are at their minimum length. Reaching 1 pA would need a width of about 2.5 um or less. A 2/4 pair showed a ratio sigma of 5.3 % in the plan's 25-sample estimate, above the 5 % limit of row 5. We therefore leave the 1 pA point at 85 C open, as printed by sign-off, with the reason in ``signoff/pending``.

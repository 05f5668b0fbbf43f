Design review
=============

This table follows every failing case found in the reviews of the front-end plan: the twelve findings of the first design review, and the cases of the second review that held. Each row gives the case, its severity, the fix or the reason for none, and the test or run that covers it. Where the covering test is not built yet, the row says so, and the part stays on the list of open items in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 1
     - At 85 C a one-point ``.op`` of the mirror converges to v(iin) of 26 kV to 28 kV on tt, ss and ff, because iin has no DC path but the loop.
     - high
     - mirror_dc sweeps the input upward from 1 pA inside one ngspice process, with ``.nodeset`` on iin and G, and writes v(iin) at every point. A point with v(iin) outside VSN to VDD voids the run.
     - mirror_dc at tt, ss and ff by -40, 27 and 85 C in ``signoff run``. The unit test of the mirror_dc measurement holds a sweep with the 27 kV false solution, which must fail. fe_mirror is not built yet.
   * - 2
     - A fixed-length reset pulse leaves the converter dead after power-up or after an ``.op``.
     - high
     - Reset held while the comparator is tripped, stretched by the delay chain.
     - Not built yet (fe_startup, own row startup).
   * - 3
     - Reset pMOS with its body on VDD: the swing moves from 0.33 V to 0.17 V over the supply range, and the switch barely conducts at ss, 85 C.
     - high
     - Reset pMOS in its own deep n-well on V_hi, V_hi flat in temperature, sized from a large-signal run at ss, 85 C, 1.98 V.
     - Not built yet (fe_reset, own row reset_residual).
   * - 4
     - Follower with its body on VSS: at 10 nA, v(iin) reaches 1.87 V at ss, -40 C, above a 1.62 V supply.
     - high
     - The follower is drawn in its own isolated p-well tied to its source, with VSN about 0.3 V.
     - Own row mirror_cell_headroom (headroom_v at least 0.3 V at 10 nA with a 1.62 V supply, every corner and temperature) on the extracted shifted_mirror. The body tie alone was not enough, see M1 below. input_headroom on the front end is not built yet.
   * - 5
     - pMOS comparator input at V_lo = 0.6 V: its tail current falls to 0.01 to 0.23 of nominal at tt, -40 C, 1.62 V.
     - high
     - nMOS input pair, V_lo 0.80 V and V_hi 1.25 V from a current-mode reference.
     - Not built yet (comparator operating point, fe_line).
   * - 6
     - fe_static as an ``.op`` finds the oscillator's balance point with the inverter chain in crowbar (41 uA).
     - high
     - Current-starved delay chain; fe_static averages IDD over a transient from a ramp at V_hi.
     - Not built yet (fe_static).
   * - 7
     - CI time of about 65 minutes on one core.
     - high
     - Transients from ``.ic``, per-bench minutes from measured runs, signoff's simulations side by side on every core.
     - doc/ci_budget.rst records the whole CI on two cores and each check's time. It holds the mirror only so far.
   * - 8
     - The converter_gain row reads 1.15 to 1.65 on a correct design.
     - high
     - Replaced by the ramp_capacitance row, with the current read in test mode in the same run.
     - Not built yet (fe_linearity, fault cap_halved_slope).
   * - 9
     - Static budget at ff, 85 C of 4.65 uA to 5.25 uA against 3.5 uA.
     - medium
     - Budget written at ff, 85 C; logic and drivers at L of 0.5 um or more; follower at 50 nA.
     - Not built yet (fe_static, branch-current printout).
   * - 10
     - Calibration on the direct path misses the nMOS mirror's ratio, which drifts from 0.963 at 1 pA to 0.918 at 10 nA.
     - medium
     - Calibration through a pMOS mirror into the nMOS mirror, and the nMOS mirror cascoded so that its ratio is flat within 0.5 % from 100 pA to 10 nA.
     - Own rows mirror_cell_flatness (ratio_drift_pct at most 0.5 on 40 mismatch samples at three temperatures) and mirror_cell_flatness_corners (the nominal netlist at three corners and temperatures) on the extracted shifted_mirror. fe_calibration and the fault cal_switch_miswired are not built yet.
   * - 11
     - The guard-ring check passes an unlabelled net and a cut p-tap ring inside a closed n-tap ring.
     - medium
     - The check fails on a missing label, an untraced layer, an unknown net or missing terminals, and takes the ring as p+ tap outside n-well.
     - Not built yet (guard-ring check, fault gate_jumper_unlabelled).
   * - 12
     - Row 2 cannot see cap_halved.
     - medium
     - The fault stays as the specification writes it and is listed while uncaught; cap_halved_slope catches the same patch.
     - Not built yet (faults cap_halved and cap_halved_slope).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 4
     - A cascode on Mb alone cannot hold Mb's drain at Ma's, because the ramp (0.80 V to 1.17 V) runs below iin (about 1.0 V to 1.25 V). The cascode leaves saturation and the ratio drifts with current, while a bench with the output at VDD does not show it.
     - high
     - Both Ma and Mb are cascoded from one bias, vcas, made by a diode-connected nfet from VSN, so that both drains sit at vcas less a cascode Vgs. The follower still senses iin at the top of Ma's cascode. mirror_dc holds the output at V_lo, the low end of the ramp.
     - Own row mirror_cell_flatness with the output at 0.80 V.
   * - 1
     - With path = 1 the calibration current passes the pMOS mirror and then the nMOS mirror, so k holds the pMOS mirror's ratio, which a sensor current never sees. A pMOS ratio of 1.08 makes every sensor reading 7 % low, and fe_calibration cannot see it because it inverts code 6 over the same path.
     - high
     - Not built yet. Rule for the calibration path: the pMOS mirror's ratio is measured once through itest (path 1 against path 0 at a known current) and divided out of k, and a mismatch bench inverts a known iin current with that k.
     - Not built yet (fe_calibration, own row calibration). The rule stands in the row plan:row:calibration of signoff/pending.
   * - 2
     - The sensor stays wired to iin while the splitter's current comes in through the pMOS mirror, so the nMOS mirror copies both and k comes out about twice too high with a 1 nA sensor.
     - high
     - Not built yet. Rule for the front end: with cal = 1, switches at iin steer the sensor current to the dump node, and fe_calibration runs with 10 nA flowing into iin.
     - Not built yet (fe_calibration). The rule stands in the row plan:row:calibration of signoff/pending.
   * - 3
     - Counted periods that start from the ``.ic`` level contain no real reset, so a reset error of 1.8 % shows as 0.9 % or less in rows 3 and 4.
     - medium
     - Not built yet. Rule for the converter benches: the ramp starts about 10 mV above V_lo and periods are measured only between fout pulses, so that every counted period begins with a real reset.
     - Not built yet (fe_linearity, fe_line, fe_ripple). The rule stands in the pending rows of converter_linearity, line_regulation and ripple_rejection.
   * - 5
     - The ramp joins the core island to the reset pMOS's island, whose deep n-wells sit at different potentials, so the ramp wire must leave deep n-well and cross both p-tap rings, which the guard-ring check as written forbids for every shape.
     - medium
     - Not built yet. Rule for the check: one named ramp bridge between the rings is allowed, in upper metal over a metal shield on VSS, with no via or device in the gap. Every other shape outside stays an error.
     - Not built yet (guard-ring check on the front end). The rule stands in the row plan:check:guard_ring of signoff/pending.

Mirror design
-------------

These cases came up while the mirror was sized and laid out. Each changed the circuit or the bench, so each has a row here in the form of a finding.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - M1
     - With the follower's body on its source, a plain nfet_01v8 follower of 2/1 still leaves only 0.164 V of headroom at 10 nA, 1.62 V, ss and -40 C, because v(iin) is VSN plus the Vgs of Ma and of the follower. A plain follower would need about 300/1.
     - high
     - Follower drawn as nfet_01v8_lvt 40/1 in eight fingers, in its own isolated p-well. Headroom 0.354 V after extraction, and 0.366 V with the 12 um mirror of M4.
     - Own row mirror_cell_headroom; ``make study-follower`` compares the three followers.
   * - M2
     - At 85 C the n+ junctions of iin and da leak about 3 pA with the mirror and its cascodes in two rows. At a 1 pA input the loop collapses (v(iin) near 0.04 V), and the v(iin) guard then voided the whole run, including the binding rows from 10 pA.
     - high
     - Each finger is stacked with its cascode so that da and db are uncontacted gaps, and the input and output sides carry equal junctions. Leakage fell to about 1.5 pA. The binding rows take a sweep from 10 pA, and a second sweep from 1 pA withholds only the stretch figure when its v(iin) leaves VSN to VDD. The 1 pA point at 85 C stays open, because less leakage needs a narrower mirror than row 5 allows.
     - mirror_dc in every sign-off run; unit cases of the floor sweep in tests/test_measure.py; the row plan:stretch:mirror_cell_floor in signoff/pending.
   * - M3
     - With the ``.nodeset`` of iin below its 1 pA solution, ngspice lost the continuation of the sweep at some points, and its fallback found the false solution with iin at 80 kV to 100 kV (ss at -40 C, ff at -40 C and 27 C). This was seen in scratch runs of the schematic with an earlier follower (nfet_01v8, 300/1). With the drawn low-Vt follower, the same nodeset gave no false solution at ss and -40 C, ff and -40 C, ff and 27 C, or tt and 85 C.
     - high
     - The ``.nodeset`` puts iin at 1.5 V and G at 0.9 V, above the solution at every corner, as a margin.
     - The v(iin) guard of mirror_dc at every point of every run; the 27 kV case of tests/test_measure.py.
   * - M4
     - Flatness held only on the nominal netlist. On 40 mismatch samples at tt and -40 C, ratio_drift_pct of the 4/8 mirror ran from 0.063 % to 1.25 %, a quarter of the samples over 0.5 %, and 0.72 % was the worst at 27 C. Each sample's drift is about -0.14 times its own ratio error at 100 pA, because the kit's mismatch is a threshold shift and Ma and Mb leave weak inversion towards 10 nA. A die is calibrated at one current, so the row must hold on every sample.
     - high
     - Ma, Mb and their cascodes widened to 12 um (12/8 and 12/2 in two fingers), which lowers both the ratio sigma and the inversion level at 10 nA. The worst of the 40 samples is 0.46 % at -40 C, 0.27 % at 27 C and 0.15 % at 85 C. The margin at -40 C is small, see the mirror note. 16 um and 20 um were flatter but need more compensation than the recovery row allows (M6).
     - mirror_cell_flatness on 40 samples at -40, 27 and 85 C; mirror_cell_flatness_corners on the nominal netlist at every corner; mirror_cell_sigma (ratio sigma at 100 pA) in every sign-off run.
   * - M5
     - The loop nearly oscillates with little capacitance on iin. The extracted 4/8 cell's Iout/Iin peaked 14 dB to 18 dB over its low-frequency value with 0 F or 50 fF on iin, 4.7 times at 10 nA (tt, 27 C). The cascode node da and the follower each put a pole near the loop's unity-gain frequency gm_a/C_in once C_in is tens of fF, as in calibration through the pMOS mirror.
     - high
     - A cap_mim_m3_1 of 17.5 um by 12.8 um (0.46 pF) from iin to VSS inside the cell, and the follower's tail raised from 50 nA to 150 nA by three copies of Mt. The MiM adds no junction leakage. The largest peak is now 0.15 dB (ff, -40 C, 10 nA, 0 F).
     - mirror_ac on the extracted cell at 0, 50 fF and 2 pF by 10 pA to 10 nA, at every corner and temperature and at 1.62 V and 1.98 V, through the own row mirror_cell_peaking; the hand calculation of the two poles in tests/test_mirror_poles.py.
   * - M6
     - After an input below the junction leakage the mirror takes long to recover at 85 C. With 2 pF on iin, 1 pA held leaves v(iin) near 0.08 V, and a step to 10 pA took 146 ms to 172 ms to come within 5 % (4/8 cell). The DC sweep never starts from that state. At 27 C recovery takes about 5 C n U_T / I, 38 ms here, so every picofarad added to iin costs about 18 ms.
     - medium
     - None at 85 C yet. The compensation is kept just large enough for the peaking row, so that 27 C still recovers in 46.8 ms at most. The 12 um mirror leaks about 4 pA on its input side at 85 C, and recovery there takes 246 ms to 299 ms. The leakage itself is left to a later issue.
     - mirror_recovery on the extracted cell at every corner and temperature through the own row mirror_cell_recovery, listed in signoff/pending with its figures.
   * - M7
     - A fresh machine with Debian's Python fails the set-up: python3 is 3.13 on a plain PATH, and hdl21 7.0.0 needs Python below 3.13, so ``make venv`` stops.
     - medium
     - The Makefile builds the venv with python3.11 by name, .ci/run stops with a clear message when python3.11 is missing, and the README names Python 3.11.
     - ``bash .ci/run`` on a clean clone with an empty HOME under the plain PATH and under the usual one.

Primitives
----------

These cases came up while the four primitives of release 1 were drawn and run alone. Each changed a cell or is left open for the front end, which will use the cell. The figures and the runs that made them are in the primitives note.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - P1
     - pMOS mirror with a plain pfet_01v8 mirror (4/8) and a low-Vt follower: at ss, -40 C and 1.62 V, G sits at 0.17 V at 10 nA, so iin would have to fall below VSS (-0.087 V, -0.196 V and -0.309 V at 100 pA, 1 nA and 10 nA).
     - high
     - Ma, Mb, their cascodes and Mr drawn as pfet_01v8_lvt, with a pfet_01v8_lvt follower of 40/1. iin then sits at 0.359 V, 0.273 V and 0.169 V there after extraction.
     - ``make study-pmirror`` on the extracted shifted_mirror_p. The schematic comparison of four device choices runs from benches/studies/pmirror_devices.sp. No sign-off row holds the pMOS mirror yet.
   * - P2
     - The low-Vt pMOS mirror at ff and 85 C: G sits about 0.04 V below VSP at 100 pA, the follower pulls iin up towards G, and Ma and Mca leave saturation. Iout/Iin is 1.476 at 100 pA and 1.037 at 1 nA (1.8 V), 1.514 at 100 pA with 1.98 V. By these figures, calibration through the pMOS mirror at code 6 (about 83 pA) against code 7 (about 0.9 nA) would be some 40 % off there. The path itself has not been simulated.
     - high
     - None in the cell yet. A 4/2 follower cuts the error to 1.6 % at 100 pA but leaves iin at 0.033 V at ss, -40 C, 1.62 V (P1), so the fix is a front-end choice (the shift, the follower, or the range of currents that path 1 carries), taken with the calibration path.
     - Not built yet (fe_calibration at every corner, own row calibration). The case stands in the row plan:row:calibration of signoff/pending.
   * - P3
     - pMOS mirror output compliance: at ss, -40 C and 1.62 V the output cascode leaves saturation above about 1.0 V, and the ratio at 10 nA falls to 0.995, 0.972 and 0.829 with iout at 1.1 V, 1.2 V and 1.27 V. The nMOS mirror's input sits at 1.27 V at 10 nA there.
     - medium
     - None in the cell. Path 1 carries at most the splitter's code-7 current (about 0.9 nA), where the nMOS input sits lower. The front end must show the pair of mirrors at that corner.
     - Not built yet (fe_calibration). The case stands in the row plan:row:calibration of signoff/pending.
   * - P4
     - In path 1 the pMOS mirror's input is the splitter's selected output. At ss, -40 C and 1.62 V it sits at 0.273 V at 1 nA, while splitter_dc puts iref at 0.222 V there (gate at 0.7 V) and the other branches at the dump level of 1.0 V. The selected branch then sees about 50 mV across its output units, against some 0.8 V on the others. In weak inversion that leaves it about 1 - exp(-50 mV / 20 mV), or 92 %, of its design share. This is an estimate from the two benches' operating points, and the path itself has not been simulated.
     - high
     - None yet. The splitter's gate bias, the dump level and the pMOS mirror's input level must be chosen together in the front end, so that every branch sees one drain voltage in both paths.
     - Not built yet (fe_calibration on both paths, fe_splitter). v_iref is printed by splitter_dc at every corner in each sign-off run. The case stands in the row plan:row:calibration of signoff/pending.
   * - P5
     - Splitter ladder alone, every branch at 1.0 V: codes 6, 5 and 4 read 5 %, 11 % and 13 % under their design currents at tt and 27 C, because the output units sit in saturation while the links see only the step between nodes, and the kit's model gives the outputs the larger share. With the branches at 0.7 V, codes 7 to 4 fall within 3 %.
     - medium
     - None in the cell. The factor stays inside the 1.5 of the splitter_codes row. The dump level is a front-end choice (P4).
     - splitter_dc in every sign-off run through the stretch row splitter_cell_codes; the table of the primitives note.
   * - P6
     - Splitter codes 2, 1 and 0 at 27 C read a floor of about 24 fA (factors 5.1, 47 and 490), of which about 15 fA flows through the simulator's gmin of 1e-15 S at the junctions and the rest is the kit's junction leakage. At 85 C the floor is about 4 pA and codes 4 to 0 miss.
     - low
     - None. The codes used by the calibration (7 and 6) are far above the floor. The leakage itself is step 10 of the plan.
     - Stretch row splitter_cell_codes, printed unmet in every sign-off run; the stretch row splitter_codes of the front end stays on the pending list.
   * - P7
     - Matched pair in one abba strip (A B B A A B B A): da has both ends of the row, 0.81 um² of junction against 0.56 um² on db, and at 85 C the drains leak 1.34 pA and 0.68 pA. That difference is the size of the mirror's 1 pA floor.
     - medium
     - Every second group of four runs B A A B on a strip of its own, so both drains carry 0.81 um² and leak 1.34 pA. The centroid error stays zero.
     - tests/test_pair.py (equal drain diffusion, strips); ``make study-pair-leakage``.
   * - P8
     - MiM array with met4 over whole top plates: Magic gave C_int 184 fF (18 %) of wiring capacitance, which does not track the MiM capacitance over process.
     - medium
     - Top plates contacted by small met4 pads at the edge of each unit, tracks in the gaps only, and the track direction chosen for the smaller group's shorter wiring. The extracted C_int is 3.5 % over its hand value.
     - tests/test_mim_extracted.py (within 10 % of the hand value at tt); the ramp_capacitance row is not built yet.
   * - P9
     - MiM array area of 5,621 um² against the 4,500 um² that the plan's area budget gives C_int and C_res, because of the full dummy ring and the 0.9 um unit spacing.
     - low
     - None now. The generator's ``dummy_width`` draws a narrower ring (4,622 um² with 2 um). The front end's area row decides.
     - Own area figure mim_array.area_um2 in every sign-off run; the area row waits for the front-end layout.
   * - P10
     - The pMOS mirror has the same loop as the nMOS mirror, and its input in calibration is the splitter's output, with little capacitance. Its flatness on mismatch samples, its peaking and its recovery have not been run.
     - medium
     - None yet. shifted_mirror_p keeps the first sizes (4/8, one tail copy, no compensation capacitor), and the generator draws the nMOS mirror's repairs only where asked for. The pMOS mirror's repairs are chosen with the calibration path.
     - Not built yet (mirror_ac and mirror_recovery on shifted_mirror_p, fe_calibration). The case stands in the row plan:row:calibration of signoff/pending.

Guard ring
----------

These cases came up while the deep n-well guard ring, the mirror in its island and the guard-ring check were built, and in the mirror's crossings study. The figures and the runs that made them are in the primitives note and the shifted-source mirror note.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - G1
     - The mirror placed in a guard ring with its 0.3 um margin: the follower's n-well ring lies 0.84 um from the island's n-well ring at the top, below the 1.27 um spacing (nwell.2a, one KLayout and two Magic violations).
     - high
     - In an island the mirror leaves 0.73 um between its content and the p-tap ring at the top and on the right, which with the 0.41 um ring and the 0.13 um gap gives exactly 1.27 um.
     - drc of mirror_island in every sign-off run.
   * - G2
     - The guard ring alone has no device, and the sign-off's lvs fails it with "the schematic holds no device".
     - medium
     - None in the cell, because a ring is wells, taps and metal. A 'tool:' row of signoff/pending keeps the item open. The same ring passes lvs inside mirror_island.
     - tests/test_island.py (each ring one closed piece of tap and met1 under its own port, the two apart) stands in.
   * - G3
     - The check would fail every bare primitive, which lists picoampere nets but holds no island. Listing such nets for a cell that is not checked could also hide a cell that should be.
     - medium
     - A primitive hands its list to the island that holds it. Only a cell that holds its own island (``Cell.island``) writes ``build/netlist/CELL.picoampere``, and ``make guard-ring`` fails when there is none. A new cell must choose.
     - tests/test_island.py (the build lists the island's nets only); ``make guard-ring`` in CI.
   * - G4
     - G and the uncontacted stack nodes da0 to db1 had no text, so the check would stop on "no label" for five of the seven nets.
     - medium
     - A text without pin on G's met2 track, and a text on the diffusion (65/6) of each uncontacted node, which Magic reads as the net's name. The bare mirror carries them too and still passes lvs.
     - tests/test_island.py (every listed net named, the inner names carry no pin and lie between gates); ``make guard-ring`` on mirror_island.
   * - G5
     - Headroom at the skewed corners: at fs, -40 C and 1.62 V it is 0.333 V, 21 mV less than at ss and 33 mV above the limit. The locked corners are tt, ss and ff, so no sign-off row runs there. The landed-mirror review gave 0.354 V at ss as the worst crossing.
     - medium
     - None needed now, because the row holds. The margin is written in the mirror note, and the converter's crossings must run fs too.
     - ``make study-crossings`` (signoff/crossings.toml adds sf and fs).
   * - G6
     - The guard ring and mirror_island alone have no substrate tap, so Magic names the substrate outside the island untied_substrate in the extracted netlist.
     - low
     - None. In the front end the logic's p-tap rings tie the substrate around the island, and no picoampere net couples to it.
     - pex of both cells.
   * - G7
     - The check's pair of edge cases needs a wire near the deep n-well edge inside the p-tap ring. The cases draw a 2 um hole in the deep n-well inside the ring, which no real island has, and no case stops one grid step short of the edge.
     - low
     - Left as drawn. The wire that ends on the edge passes and the one 5 nm past it fails.
     - tests/test_guard_ring.py (edge_on, edge_outside).

Bias block
----------

These cases came up while the bias block was designed on schematic and run at every corner, temperature, supply end and on mismatch samples. Each changed the circuit or a bench, or is left open with its reason. The figures and the runs that made them are in the bias block note.

.. list-table::
   :header-rows: 1

   * - #
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - B1
     - The plan's shift generator, a diode-connected nfet biased from the extractor, ran VSN from 0.42 V at 85 C to 0.54 V at -40 C (345 nA into 20/1, tt, ss and ff), 115 mV wide and highest where the mirror's headroom binds. The mirror's window is 0.10 V to 0.33 V.
     - high
     - A flipped follower from a copy of the reference's current through R0 gives VSN = I R0, a resistor ratio times the reference's voltage. VSN is 0.251 V to 0.255 V at the corners and 0.242 V to 0.270 V on 40 samples, and 20 nA of load moves it by 0.04 mV. It takes 0.07 uA more than the plan's line at ff and 85 C.
     - Own rows shift_voltage and shift_voltage_samples; the mirror's own rows at both ends of the window.
   * - B2
     - The follower of B1 oscillated between 0.10 V and 0.38 V with no capacitor, and still rang with 1 pF on VSN, once the transient ran with the trapezoidal method at 20 ns steps. Gear integration at 1 us steps had damped the ringing and hidden it.
     - high
     - 2 pF (cap_mim_m3_1, 31 by 31 um) on the follower's drain. By hand the damping grows with the drain's capacitance over VSN's, so the mirror's capacitance on VSN in the front end takes margin away. The loop held with 3 pF more on VSN at tt, 27 C, ff, -40 C and ss, 85 C.
     - Own row shift_voltage_step (swing of VSN after a 20 nA step, trapezoidal, at -40, 27 and 85 C); fault shift_cap_removed. The front end must rerun it with the mirror and splitter on VSN.
   * - B3
     - The reference rested with both pnps off (a = b near 0.5 V, V_hi near 0.55 V) on 5 of 40 samples at tt, -40 C and 1.62 V, where any a = b balances the amplifier. The designed offset of 7 mV was about twice the spread of the mismatch.
     - high
     - The amplifier's input on a is twice as wide, for about 20 mV with b above a, and the sense of the reference's start node is 1/4, so the kick lasts until node a is higher. The generator refuses an input on a that is not the wider one. On commit ea4ddb3 every one of 40 samples started at tt at -40, 27 and 85 C by 1.62 V and 1.98 V (240 runs).
     - Own row bias_startup; ``signoff sim ... bias_startup --samples 40`` at each temperature and supply end.
   * - B4
     - The extractor did not start from the injection into M2 alone, because MR stays off until MD conducts, and a start node with no capacitor ended the injection on the extractor's weak second operating point.
     - high
     - Injectors into ng and sg, and an nfet gate capacitor of 8/16 on the start node, which the extractor's own copy charges.
     - Own row bias_startup.
   * - B5
     - With the first reference sizes (branch devices 8/8, amplifier inputs 4/2) the drift reached 2.25 % on 40 samples at tt, against 0.3 % on the nominal netlist.
     - high
     - Branch devices of 16/16, inputs of 16/4 and 32/4, loads of 4/16. The worst of 40 samples is 1.08 %.
     - Own row reference_drift_samples.
   * - B6
     - The kit's res_xhigh_po model has a voltage coefficient that turns its resistance negative at hundreds of volts. Under the HSPICE compatibility that signoff sets, a .dc sweep of temperature stalled at single points and gmin stepping found kV solutions on some corners and samples, and some transients took one step into such a solution. Tighter reltol made the transients run for minutes.
     - medium
     - bias_dc solves each temperature as its own operating point from a nodeset that follows temperature. Both decks give every node a shunt of 1e-15 S. bias_startup integrates with Gear at 1 us steps and runs a ramp again with first-order Gear at 0.5 us when V_lo, V_hi, VSN or node a leaves plus or minus 5 V, or V_hi ends outside 1.0 V to 1.5 V. The second run is judged as it comes, and the bench prints retried_fast and retried_slow. A real failure to start fails both runs. On commit ea4ddb3, 3 of the 18 sign-off points and 4 of 240 samples were run again, and on commit 5f79cda none of the 18.
     - bias_dc and bias_startup in every sign-off run; the retry flags in doc/bias_table.rst.
   * - B7
     - The extractor's current spread 2.3 times over corners and temperature with one MD of 0.5/20, which sat in moderate inversion, and changed by 11 % from 1.62 V to 1.98 V.
     - medium
     - MD as two devices of 0.5/20 in series, which the kit's length limit of 20 um needs, and a cascode on M1. The spread is 1.73 and the supply moves the current by about 4 %. The mirror's tail runs from 110 nA to 191 nA over that spread.
     - bias_dc's extractor figures in every sign-off run.
   * - B8
     - The extractor's start node is a power-on start-up. A supply dip that stops the extractor while the node stays high is not restarted, because only leakage discharges it, and in DC the block's states with no current are still solutions.
     - medium
     - None now. The benches start their operating points from a nodeset, and the supply ramps start from 0 V. A brown-out case belongs with fe_startup.
     - Not covered. Written in the bias block note.
   * - B9
     - V_lo and V_hi move by 0.2 % from 1.62 V to 1.98 V, mostly through the branch devices' output conductance and the extractor's supply dependence in the amplifier's tail. The converter's swing scales with V_hi - V_lo.
     - low
     - None now, because row 3 allows 1 % of frequency over the supply range. The front end measures it in fe_line.
     - bias_table.rst (V_lo and V_hi at both supply ends); fe_line later.
   * - B10
     - The V_lo filter (R_f of 0.89 MΩ and 5 pF) has its corner at 17.5 kHz and attenuates 100 kHz by 15.3 dB with one pole, and the ripple that reaches the tap from VDD has not been simulated.
     - low
     - None now. The ripple reaches V_lo only through the string's current source, and row 4 measures the converter as a whole.
     - fe_ripple later.

Converter
---------

These cases came up while the sawtooth converter was designed on schematic and run in the front end's schematic at every corner and temperature. Each changed the circuit or a bench, or is left open with its reason. The figures and the runs that made them are in the converter note.

.. list-table::
   :header-rows: 1

   * - #
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - C1
     - A chain of two current-starved inverters behind the comparator never passed the comparator's short trip (3 ns to 25 ns), so the reset was held for about 30 ns. At ss, -40 C and 1.62 V the ramp opened 34 mV below the reservoir, and periods came out about 7 % short.
     - high
     - The chain is a stretcher: the first stage falls at once and rises on a starved pfet, the second rises at once and falls on starved nfets, and a NOR of the trip and the stretched copy drives the reset. The reset is held for 0.12 us to 0.16 us (fe_linearity at 10 nA at every corner and temperature), and no path from VDD to VSS misses a starved device.
     - Row converter_linearity and own row reset_residual at every corner and temperature.
   * - C2
     - A reset pfet_01v8_lvt of 4/0.5, whose gate sits only 0.37 V above its source at 1.62 V, leaked 18 pA into the ramp at ff and 85 C, so the ramp capacitance read 1.21 pF at 100 pA.
     - high
     - A pfet_01v8 of 8/0.5, which leaks about 10 fA there and settles the charge sharing within the shortest held reset at tt, ss and ff. It is 16/0.5 now, for the crossing of sf and -40 C (S5).
     - Own row ramp_capacitance at every current, corner and temperature.
   * - C3
     - With pfet_01v8 loads, the V_hi buffer held the reservoir at 1.09 V at ff, -40 C and 1.62 V, where the pfet's threshold is about 1.0 V.
     - high
     - pfet_01v8_lvt loads in the buffer and the comparator.
     - fe_linearity at -40 C and 1.8 V; the crossing of ff, -40 C and 1.62 V in the converter note.
   * - C4
     - With the default reltol, the held reset came out up to a third longer or shorter from one pulse to the next, and the periods scattered by about 0.5 %, more than the dead time's share at 1 nA.
     - medium
     - fe_linearity and fe_reset run with reltol 1e-5. A step ten times finer gave the same frequencies within 0.001 % at tt and 27 C.
     - Every sign-off run of fe_linearity and fe_reset.
   * - C5
     - The ramp's start 10 mV above V_lo lies inside the comparator's hysteresis, and an operating point with the comparator tripped joined the ramp's initial condition to the reservoir. The first periods at 10 nA then came out up to 38 % short while the buffer restored the reservoir. On 40 mismatch samples at tt and -40 C the comparator's threshold spread by about 8 mV (sigma), V_lo moved by several mV, and 6 samples still started tripped with the start set 10 mV above each run's V_lo.
     - medium
     - The benches start the comparator released by a nodeset, with the ramp 40 mV above the run's own V_lo, read from a first, short transient. fe_linearity fails a run whose fout is high at the start or whose ramp starts outside 0 mV to 50 mV above V_lo.
     - fe_linearity's checks of the start and their unit cases; fe_linearity and fe_reset on 40 mismatch samples (converter note).
   * - C6
     - The reservoir followed VDD by 5.3 mV from 1.62 V to 1.98 V with a buffer pair of 4/1, because the drain of the input on V_hi sits a pfet's gate voltage below VDD.
     - medium
     - A pair of 8/8, which leaves 2.4 mV. The swing then changes by at most 0.34 % over the supply range on the nominal netlist (fe_reset), against the own row's 0.5 %, and by up to 1.05 % on mismatch samples (C9).
     - Own row reset_residual; fe_line later.
   * - C7
     - The least-squares fit on relative error lets the offset b follow the 100 pA point, so a 1 % error at 100 pA shows as 0.23 % at 316 pA and not at its own point.
     - low
     - None. The fit is the plan's definition of row 2, and the row reads the largest error over the points.
     - The unit case of the moved first point.
   * - C8
     - The ramp's capacitance is computed with the current read at the mirror's output devices by name, which the extracted netlist renumbers, and the schematic writes no junction areas, so no leakage onto the ramp or the reservoir shows at 85 C.
     - medium
     - None yet. The current comes from itest once test mode exists, and junction areas on schematic come with the leakage step.
     - Not covered. Written in the converter note.
   * - C9
     - On 40 mismatch samples at tt and -40 C the swing moved by more than 0.5 % over the supply range on 5 samples (worst 1.05 %, at 1.62 V), because the comparator's threshold and the V_hi buffer's offset follow the supply there, and one sample's comparator started tripped 40 mV above V_lo at 1.98 V. The nominal netlist leaves 0.30 % to 0.34 % at every corner.
     - medium
     - None yet. Larger comparators bring the worst sample to 0.52 % (8/2 and 2/2) or 0.40 % (8/2 and 2/4) but stretch t_dead to 0.6 us to 1.2 us, past the plan's 0.5 us. A faster first stage is needed first. The reset of 16/0.5 (S5) then brought 39 of the 40 samples to at most 0.323 % on commit d3f005b. On sample 32 a transient's operating point fails, so the row is still listed.
     - Own row reset_residual_samples, listed in signoff/pending; row 3 (fe_line) later, on samples too.
   * - C10
     - On one mismatch sample a transient took one step into another solution of the bias block (V_lo from 0.805 V to 1.15 V between two time points with nothing moving in the converter), and its point read 4.1 % from the line. A tenth of the step kept V_lo within 0.1 mV.
     - medium
     - Both benches run a transient again at a tenth of the step when V_lo moves by more than 5 mV and print how many they ran again. The measurement fails a run whose V_lo still moves by more than 5 mV.
     - fe_linearity and fe_reset in every sign-off run; the unit cases of a moving V_lo.

Power-up and static current
---------------------------

These cases came up while fe_startup and fe_static were built and run on the front end's schematic at every corner and temperature, and while the converter was taken through the crossings of the ranges. Each changed the circuit, a bench or a measurement, or is left open with its reason. The figures and the runs that made them are in the converter note (power-up, static current and crossings of the ranges).

.. list-table::
   :header-rows: 1

   * - #
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - S1
     - fe_startup with an ideal current source into iin and nothing else on it: the operating point with the supply at 0 V put iin at 500 V with 100 pA and at 49 kV with 10 nA, and after the 1 ms ramp iin stayed at 43 kV and the mirror never started.
     - medium
     - The bench's sensor is a photodiode returned to VDD, with its own junction from iin to VDD, so that iin cannot rise far above the supply while the mirror is not running. The measurement fails a run with an input whose v(iin) ends outside VSN to VDD.
     - fe_startup at every corner and temperature; the unit case of v(iin) below VSN.
   * - S2
     - Counting every pulse of fout: at power-up fout pulses several times within tens of us while V_lo's filter and the reservoir come up (five pulses before the steady ones at 10 nA, tt and 27 C), so a count of every pulse would pass a converter whose own pulses begin late.
     - medium
     - Only the steady pulses count: those from which every spacing lies within 10 % of the last period. The converter must also still pulse at the end of the run.
     - Own row startup; the unit cases of the window, the band and the run's end, each just inside and just past.
   * - S3
     - With the V_hi buffer's tail of two ibuf copies (100 nA) the reservoir charged from 0 V at about 17 mV/us, and after the 1 us ramp at 10 nA the steady pulses began 1.98 to 2.22 periods after the supply reached 1.62 V at tt, -40 C, ss, -40 C and ff, 27 C (runs of fe_startup's first form on commit fc0c8a5 with the photodiode of S1), against the plan's two periods.
     - high
     - A tail of four copies (200 nA). The buffer's residual share rose by about 0.05 points at first, and the wider reset of S5 took that back.
     - Own row startup at every corner and temperature.
   * - S4
     - With no input the converter parks wherever the last start-up reset left the ramp, from a few mV to about 370 mV above V_lo, and the mirror's output decays slowly after power-up, so the parked ramp falls by 0.2 mV to 0.4 mV in the second ms. The first form of the check asked for 50 mV above V_lo and failed a converter that was parked with its reset released.
     - low
     - Parked means: no pulse in the second half of the run, the reset's gate at 0.9 of the supply or more, the ramp at least 1 mV above V_lo and falling by at most 10 mV over that half. The converter note states the parked state as the design's.
     - Own row startup with no input; the unit cases of the parked limits.
   * - S5
     - At sf and -40 C the reset pfet_01v8 of 8/0.5 is at its slowest (17 kOhm with 50 mV across it, against 9 kOhm at tt), the charge sharing settled with a time constant of 30 ns to 40 ns, and the held reset is shortest at 1.62 V (0.121 us). The ramp opened 8 mV below the reservoir there, and fe_reset left 2.06 % against the own row's 0.5 % (converter crossings on commit cc358c3's sizes before this fix).
     - high
     - A reset of 16/0.5. fe_reset at sf and -40 C then left 0.26 %, and at the nine points of the locked corners 0.19 % to 0.26 % against 0.36 % to 0.39 % with 8/0.5, because the sharing had not quite finished there either.
     - Own row reset_residual at every corner and temperature; make converter-crossings outside CI.
   * - S6
     - At 85 C and 1.98 V the reference's start-up kick pulled its branch gates to VSS, V_hi rose to 1.95 V for tens of us and V_lo through its filter to 0.88 V, and the converter's start-up resets charged the ramp from a reservoir that had followed V_hi up. After the 1 us ramp the steady pulses began 2.09 periods after 1.62 V at ff with 100 pA, 2.07 at fs with 100 pA and 2.36 at sf with 10 nA (converter crossings before this fix), where the ramp also waited for iin to rise on 100 pA from its 0.2 V at power-up. In sign-off on commit d3f005b the own row startup_hot_supply (85 C, 1.98 V) missed at tt too, with 2.30 periods at 100 pA and 2.19 at 10 nA.
     - high
     - None yet. Two attempts are recorded. A kick of 0.5/16 brought ff with 100 pA to 1.49 periods and sf with 10 nA to 1.65, every crossing to at most 1.83 periods, and kept bias_startup starting at every corner, temperature and supply end and on 40 samples at tt, -40 C and 1.62 V, but on 3 of 40 mismatch samples at tt and -40 C the front end's operating points then converged to the bias block's state with no current or failed, and one power-up transient of fe_startup left V_lo at -2 kV; the same three samples passed with the kick of 0.5/1. Three tail copies in the reference's amplifier brought sf with 10 nA to 1.45 periods and ff with 100 pA to 1.38, but the bias block's operating points then failed or went dead in bias_dc, bias_startup, fe_reset and fe_linearity at ss and ff, because its nodesets were drawn for the one-copy amplifier. A start-up kick that ends while the branch current is still near its running value, or a converter held in reset until the reference has settled, are left for the bias block's layout issue.
     - Own row startup_hot_supply at tt, ss and ff, listed in signoff/pending as not met; make converter-crossings outside CI.
   * - S7
     - With no input the mirror's follower carries almost nothing, so a static current taken with no input alone leaves out the follower's tail of about 0.15 uA that flows at any input.
     - low
     - fe_static also runs with 1 pA in iin and prints idd_input_ua beside row 6's idd_ua. The budget table of the converter note gives both.
     - fe_static at every corner and temperature.
   * - S8
     - fe_startup on 40 mismatch samples at tt and -40 C: samples 9 and 13 began their steady pulses 2.10 and 2.06 periods after the supply reached 1.62 V at 10 nA after the 1 us ramp, past the own row's two periods, which the nominal netlist meets with 1.60 periods there.
     - medium
     - None yet. The start is set by the settling of V_lo's filter and of the reservoir after the reference's start-up, as in S6.
     - fe_startup on 40 samples outside CI (converter note, mismatch samples). Not in sign-off, which runs the startup row on the nominal netlist.

Power-up repair
---------------

These cases came up while the power-up was taken onto mismatch samples and the hot supply, after the fourth review (F1 to F4 and F8). Each changed the circuit, a bench or a measurement, or is left open with its reason. The figures and the runs that made them are in the converter note (Power-up) and the bias note (Reference).

.. list-table::
   :header-rows: 1

   * - #
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - U1
     - fe_startup on 40 samples at tt and 85 C (seed 7): 9 runs did not finish within 5 minutes. On sample 70001 the 1 ms ramp with no input took 10,229 steps from 0.2765 ms to 0.28 ms, at 27 ps to 1.7 ns, cut by eight and doubled again (Newton failures), while the supply passed 0.5 V. Every saved node voltage moved without one reversal there, except the inner node md_1 of MD's two-device stack, which sat within 6 uV of sg: MD's upper device was held at Vds = 0 with 778 sign changes of Vds in 3.5 us, while the finished runs pass through Vds = 0 within 5 us and reach +39 mV at 0.28 ms. The same three other stalls (70011, 70016, 70037) were the same device.
     - high
     - A numerical trap of the kit's nfet model, shown as one: the same sample passes the same supply level in about 2 s at a step limit of 10 us, with the trapezoidal method, with reltol 1e-4 or with vntol 1e-5, all within 0.4 mV of the stalled waveforms up to the stall. None of these held on ramps moved by -1 % to +0.5 %: each stalled on 1 to 4 of 16 such ramps, a 1 TOhm shunt on md_1 on 7, backward Euler passed none of the 16 within 40 s (one checked was held at the same device), and KLU ended 4 of the 9 stalled samples with other errors. Device bypass passed all 16 ramps and every stalled sample (50 s to 68 s). The power-up benches set ``bypass=1``, with one comment, and print 14 digits so that steps below 0.1 ns keep a rising time. On the nominal netlist at tt and 85 C and on one sample, every figure stayed within 0.003 periods with and without bypass.
     - fe_startup and fe_startup_mc in every sign-off run; both on 40 samples at -40 and 85 C outside CI, every run finished (converter note, Power-up).
   * - U2
     - With the sensor's 2 pF from iin to VDD (fourth review, F8), C dVDD/dt carries 3.6 nA into iin while the 1 ms ramp rises, so at 10 nA the input is 13.6 nA until the supply stops, 0.1 ms after it passes 1.62 V. The test of steady pulses by their spacing then found none within two periods at any of the twelve points (steady from 2.5 to 5.8 periods), although every pulse carried the same charge.
     - high
     - A pulse is steady when it carries the same charge from the sensor as the last one (within 10 %), with the sensor's current read through a 0 V source that carries its photocurrent, junction and capacitance together. For a constant current this is the old test. The start-up pulses while V_lo and the reservoir settle, and the first long spacings while iin settles, still carry other charges and do not count.
     - Own rows startup, startup_hot_supply and startup_samples; the unit cases of a 26 % current step, charges 9 % and 11 % off in both directions, start-up pulses at the period's spacing with half the charge, and spacings of zero or negative charge.
   * - U3
     - With no photocurrent, the charge that the supply ramp leaves on iin's node drains through the mirror as a current that falls about as 1/t (about 60 pA 1.5 ms after the ramp), and the converter pulses once more about 1 ms after the ramp: 2 of 18 no-input runs on the nominal netlist and 43 of 80 on the samples at 85 C (seed 7), which the parked test failed.
     - medium
     - A run with no input drains when its pulses in the second half are at most one plus the sensor's charge over that half in units of 0.3 pC (the least charge of a pulse), its last pulse has ended and the reset and comparator are released at its end. Successive pulses of a 1/t current are far more than twice as far apart, so one pulse per half is what the sensor's own charge gives, and a converter that pulses by itself fails.
     - Own rows startup and startup_samples with no input; unit cases of none, one and two late pulses with the charge just below and above the bound, a late pulse that never ends, and a trip without a pulse.
   * - U4
     - Three no-input runs on samples (fourth review, F3) ended 5 mV to 9 mV below the nominal V_lo with the comparator released, which the ramp's height test called neither parked nor pulsing.
     - medium
     - The no-input states are judged by the comparator's output (below 0.1 of the supply) and the reset's gate (above 0.9 of it). The ramp's height and fall are printed only.
     - Unit cases on both sides of each limit, and a parked ramp 9 mV below V_lo.
   * - U5
     - After the 1 us ramp at 10 nA, the reference's start-up left V_hi near 1.75 V for about 20 us at -40 C and near 1.95 V at 85 C and 1.98 V, because the amplifier's tail of one unit slews pr back at about 25 mV/us. With the sensor's 2 pF to VDD, sample 13 at -40 C began its steady pulses 2.21 periods after 1.62 V, and the hot supply at ss 2.00 periods.
     - high
     - The third attempt (after S6): the amplifier's tail of three units, which is the second attempt with the benches' nodesets fitted again (U6), and the string shortened by 1.34 % for the amplifier's new offset. The worst start over 40 samples fell to 1.80 periods at -40 C and 1.85 at 85 C, and the hot supply met its row at tt, ss and ff. Also tried on the same samples: a load on pr twice as wide with a wider input on a (overshoot gone, but the median start rose from 0.87 to 1.61 periods, the worst was 2.09, and the drift on samples rose to 1.97 %, because the two loads fall into different model bins), and tails of two units (worst 2.08) and four (1.84). The reference takes 0.15 uA to 0.22 uA more.
     - Own rows startup_samples, startup_hot_supply and reference_drift_samples in every sign-off run.
   * - U6
     - With the tail of three units, bias_dc at ss and 1.62 V and bias_startup at ss, 85 C and 1.62 V found false roots of the kit's res_xhigh_po at kilovolts (V_lo of -5015 V), as in the second attempt of S6. The nodesets were drawn for the old amplifier and partly for the bias block alone (load 84 mV off, VSN 0.3 V against 0.257 V).
     - medium
     - Every nodeset of bias_dc, bias_startup, fe_linearity, fe_reset and fe_static is the block's own operating point at tt, fitted in temperature (and in the sensor's current for fe_linearity's iin and G). No operating point of these benches needs gmin or source stepping any more, except the two ramp starts at 0 V supply of bias_startup at ff, 85 C, 1.62 V, which did before.
     - bias_dc, bias_startup, fe_linearity, fe_reset and fe_static at every point and on their samples in every sign-off run.
   * - U7
     - reset_residual_samples had no value on sample 32: at 1.98 V the 2 ns transient's operating point went through gmin stepping to a root with V_lo at 1861 V and V_hi at -2580 V, where a res_xhigh_po segment's voltage coefficient turns its resistance negative, and the 560 us transient then started from there and failed.
     - medium
     - The bench, not the circuit: fe_reset's nodeset was 40 mV to 0.33 V off the front end's operating point, and 167 of 258 operating points of the 40 samples needed gmin stepping. From the front end's own operating point (U6) none does, and every sample gives a value.
     - Own row reset_residual_samples in every sign-off run (worst 0.345 %, sample 31). Outside CI at 85 C the same samples left at most 0.498 % (sample 31), inside the limit by 0.002 points, where the row does not run.
   * - U8
     - comparator_delay_us and dead_time_us read -1.8 us to 2.4 us on 40 samples at 85 C (fourth review, F4), because the delay started where the ramp crossed V_lo and so carried each sample's comparator offset over the slope.
     - low
     - The delay starts where the ramp crosses the comparator's own trip level, taken at 100 pA (80 V/s to 100 V/s) as the ramp over V_lo where the comparator's output leaves VSS (0.2 of the supply). At 85 C the output stalled near 0.85 V until the reset had already moved the ramp, so half the supply read an offset of 67 mV to 73 mV at ff and 85 C.
     - fe_linearity at every point, and on 40 samples at -40 and 85 C outside CI (t_dead 0.257 us to 0.408 us); the unit cases of a hand offset, offsets of either sign, the trip level reached just before and after fout's rise, and an output that stalls just above and below 0.2 of the supply.
   * - U9
     - On sample 70030 at 85 C the 10 nA run ended 0.13 us after a rise of fout, inside a reset, and the measurement called the converter held.
     - low
     - A last rise without a fall within 1 us of the run's end is dropped. A reset held for longer is still held.
     - Unit cases ending 0.9 us and 1.1 us after the rise.
   * - U10
     - With iin lifted to the supply by the sensor's capacitance, the shunt of 1e-15 S that the benches put on every node carried 1.7 fA through the photocurrent's 0 V source, and the no-input check (at most 1 fA) failed every run.
     - low
     - The band of no input is 5 fA.
     - Unit cases at 4.5 fA and 5.5 fA for fe_startup and fe_static.
   * - U11
     - A sensor returned to VSS starts iin low, and its capacitance delays the first pulse (fourth review, F8).
     - low
     - None in the design: the datasheet states the start-up for a sensor returned to VDD and gives the delay per pF for one returned to VSS. At tt and 27 C with 2 pF to VSS, iin started at 0.50 V after the 1 us ramp and the first pulse after the start-up resets at 10 nA came 3.64 periods after 1.62 V, against 3.2 periods by hand for 2.46 pF over 0.50 V, of which the sensor's 2 pF are 2.6 (with 2 pF to VDD the steady pulses began at 1.79 periods).
     - ``make study-sensor-cap`` outside CI (converter note, Power-up).

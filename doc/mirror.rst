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
     - 12/8 in two fingers
     - ratio sigma of 1.6 % at 100 pA and -40 C, and flat on every mismatch sample (see Flatness on every die)
   * - Mca, Mcb
     - iin or iout, vcas, da or db, VSS
     - 12/2 in two fingers
     - holds da and db together, so the ratio stays flat from 100 pA to 10 nA
   * - Mf
     - VDD, iin, G, G
     - nfet_01v8_lvt 40/1 in eight fingers
     - follower in its own isolated p-well tied to its source, sets the input headroom
   * - Mt
     - G, ibias, VSS, VSS
     - three copies of 1/4
     - 150 nA follower tail, three times the current into ibias
   * - Mn
     - ibias, ibias, VSS, VSS
     - 1/4
     - bias diode of the tail
   * - Mr
     - vcas, vcas, VSN, VSS
     - 0.5/8
     - cascode bias diode, 20 nA from vcas
   * - Cc
     - iin, VSS
     - cap_mim_m3_1, 17.5/12.8 (0.46 pF)
     - compensation of the loop (see Compensation)

Ports are VDD, VSS, VSN, iin, iout, ibias and vcas. The bench feeds ibias with 50 nA and vcas with 20 nA, and holds VSN at 0.3 V. In the front end these come from the specific-current extractor and the shift generator. The cell takes 220 nA in all: 150 nA of tail through the follower from VDD, and the two bias currents.

The follower sets the headroom, because v(iin) = VSN + Vgs(Ma) + Vgs(Mf) and Ma is fixed by mismatch. ``make study-follower`` compares three followers on the schematic at 10 nA, 1.62 V, ss and -40 C, the worst point of the own row mirror_cell_headroom (at least 0.3 V). A plain nfet_01v8 of 2/1 leaves 0.164 V, a plain one of 300/1 leaves 0.322 V, and the low-Vt device of 40/1 leaves 0.360 V. That study uses the first 4/8 mirror with a 50 nA tail. The drawn cell, with Ma at 12/8 and a 150 nA tail, leaves 0.366 V after extraction (Results). The wider Ma lowers its Vgs at 10 nA by more than the larger tail raises the follower's. The follower's gate capacitance on iin is about 0.35 pF and mostly bootstrapped.

The cascode bias current trades the low-current error at 85 C against the drift at -40 C. At 85 C iin sits near 0.55 V at 10 pA, so Mca leaves saturation there, and a larger vcas pushes it further. We use 20 nA. ``signoff sim signoff/smidgen.toml mirror_dc --corner ff --at temp=-40,85 --at icascode=10n,20n,40n`` on the extracted cell of commit 79acef5 gave:

.. list-table::
   :header-rows: 1

   * - current into vcas
     - ratio_drift_pct at ff, -40 C
     - gain_error_pct at ff, 85 C
     - worst ratio_drift_pct of 40 samples at ff, -40 C
   * - 10 nA
     - 0.084
     - 0.863
     - 0.535
   * - 20 nA
     - 0.045
     - 1.049
     - 0.470
   * - 40 nA
     - 0.028
     - 1.235
     - 0.441

On the mismatch samples the cascode bias moves the worst drift by less than 0.1 point, because that drift comes from Ma and Mb themselves (see Flatness on every die).

Layout
------

Every finger of Ma is drawn in series with a finger of Mca in one diffusion strip, and likewise Mb with Mcb. The node between the two gates (da or db) has no contact and is only 0.21 um long, so its junction is as small as the rules allow. A unit reads VSN, Ma, da, Mca, iin, Mca, da, Ma, VSN. The A and B units alternate and share their VSN ends, and a dummy tied to VSS closes each end of the row. The drains iin and iout are the shared middle diffusions of their units, so the input and output sides carry equal junctions and their leakage cancels in the ratio. The schematic has one stack per finger, because the node between the series devices cannot be merged.

Mf sits in a deep n-well with an n-well ring on VDD and a p-tap on G inside it, under a low-Vt implant. The mirror's nfets sit in the substrate inside a closed p-tap ring on VSS. Cc sits at the top right, beside the follower's row. Its bottom plate (met3) is on VSS and comes down to the VSS track by a tab, and its top plate leaves by met4 to a via stack onto iin's track. That stack's met3 keeps 1.34 um from the capm and 1.2 um from the bottom plate (capm.11 as Magic checks it, capm.2b). Nothing else of the cell uses met3 or met4. The cell measures 1,806 um² (63.7 um by 28.4 um) in the sign-off run below. The deep n-well island of the picoampere core is left to the front end.

Results
-------

All figures below come from ``signoff run signoff/smidgen.toml`` on commit 79acef5, on the extracted netlist, with gmin 1e-15 S and abstol 1e-16 A. The input is swept in quarter decades by one ngspice process per corner and temperature. The binding rows take a sweep from 10 pA, and the 1 pA figure comes from a second sweep in the same process. The output is held at V_lo (0.80 V). Gain error, its 1 pA form and drift are at 1.8 V. Headroom is at 1.62 V.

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
     - 0.069
     - 0.069
     - 0.403
     - 0.041
   * - tt
     - 27
     - 0.031
     - 0.231
     - 0.558
     - 0.023
   * - tt
     - 85
     - 0.834
     - withheld
     - 0.689
     - 0.035
   * - ss
     - -40
     - 0.068
     - 0.068
     - 0.366
     - 0.036
   * - ss
     - 27
     - 0.033
     - 0.073
     - 0.520
     - 0.022
   * - ss
     - 85
     - 0.635
     - withheld
     - 0.652
     - 0.023
   * - ff
     - -40
     - 0.071
     - 0.071
     - 0.442
     - 0.045
   * - ff
     - 27
     - 0.029
     - 0.488
     - 0.595
     - 0.024
   * - ff
     - 85
     - 1.049
     - withheld
     - 0.728
     - 0.070

The limits are 20 % for gain_error_pct (mirror_cell_gain_error), at least 0.3 V for headroom_v (mirror_cell_headroom) and at most 0.5 % for ratio_drift_pct (mirror_cell_flatness_corners on the nominal netlist, mirror_cell_flatness on 40 mismatch samples). All hold at every point. The largest gain error is at ff and 85 C, where Mca leaves saturation below about 30 pA. The same run's mismatch rows, peaking and recovery are in the sections below.

Every figure in this note needs the project's virtual environment, which ``make venv`` builds with python3.11 by name. Debian's python3 is 3.13, where hdl21 7.0.0 does not install, and a fresh machine with a plain PATH stopped in ``make venv`` before the Makefile named the version (design review, M7). ``bash .ci/run`` now stops with a clear message when python3.11 is missing.

Operating points at tt and 27 C from the same run:

.. list-table::
   :header-rows: 1

   * - input
     - v(iin) (V)
     - v(G) (V)
     - vcas (V)
     - Iout/Iin
   * - 100 pA
     - 0.889
     - 0.591
     - 0.927
     - 0.99992
   * - 10 nA
     - 1.060
     - 0.759
     - 0.927
     - 0.99969

The gain error at 10 nA, tt and 27 C from the sweep agrees with a separate ``.op`` of the same netlist at exactly 10 nA within 0.5 percentage points (tests/test_mirror_op.py, which runs both). With the output squeezed to 0.40 V, where the ratio sits about 2 % below unity, the two agree as well, so a factor of 2 or an inverted ratio cannot pass.

Gain error against input current
--------------------------------

``make mirror-plot`` runs mirror_dc at tt, ss and ff by -40, 27 and 85 C, each at 1.8 V and at 1.62 V, and writes the plot and the table below. Each curve joins the floor sweep below 10 pA to the main sweep, and a floor point whose v(iin) falls below VSN is left out.

.. image:: images/mirror_dc_gain.png
   :alt: gain error of mirror_dc against input current at nine corners and temperatures

.. include:: mirror_dc_table.rst

From 100 pA to 10 nA the gain error stays below 0.08 % at every point, and it is largest at 10 nA and -40 C. At 85 C it rises below 100 pA to 1.05 % at 10 pA (ff), where iin sits lowest and Mca leaves saturation (see Circuit). Below 10 pA at 85 C, v(iin) falls under VSN, because the input side leaks about 4 pA there (see The 1 pA floor at 85 C), so the plot leaves those points out.

Crossings of the ranges
-----------------------

The specification allows a supply from 1.62 V to 1.98 V and a temperature from -40 to 85 C. We ran mirror_dc on the extracted cell at these crossings: ss at -40 C and 1.62 V, ff at 85 C at both supply ends, and the skewed corners sf and fs at both temperatures and both supply ends. The locked limits define no skewed corners, so ``signoff/crossings.toml`` adds sf and fs (nominal resistors and capacitors) to the sign-off configuration for this study. ``make study-crossings`` on commit d4496aa made the table below. It prints the same figures and the range of v(iin) of each run.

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
     - 0.068
     - 0.068
     - 0.366
     - 0.037
     - 1.055 to 1.254
     - none
   * - ff
     - 85
     - 1.62
     - 1.035
     - withheld
     - 0.728
     - 0.066
     - 0.570 to 0.892
     - mirror_cell_floor
   * - ff
     - 85
     - 1.98
     - 1.063
     - withheld
     - 1.092
     - 0.074
     - 0.566 to 0.888
     - mirror_cell_floor
   * - sf
     - -40
     - 1.62
     - 0.069
     - 0.069
     - 0.463
     - 0.046
     - 0.959 to 1.157
     - none
   * - sf
     - -40
     - 1.98
     - 0.068
     - 0.068
     - 0.827
     - 0.045
     - 0.955 to 1.153
     - none
   * - sf
     - 85
     - 1.62
     - 1.182
     - withheld
     - 0.749
     - 0.115
     - 0.550 to 0.871
     - mirror_cell_floor
   * - sf
     - 85
     - 1.98
     - 1.211
     - withheld
     - 1.113
     - 0.129
     - 0.546 to 0.867
     - mirror_cell_floor
   * - fs
     - -40
     - 1.62
     - 0.070
     - 0.074
     - 0.346
     - 0.036
     - 1.076 to 1.274
     - none
   * - fs
     - -40
     - 1.98
     - 0.070
     - 0.070
     - 0.710
     - 0.036
     - 1.072 to 1.270
     - none
   * - fs
     - 85
     - 1.62
     - 0.496
     - withheld
     - 0.631
     - 0.020
     - 0.666 to 0.989
     - mirror_cell_floor
   * - fs
     - 85
     - 1.98
     - 0.520
     - withheld
     - 0.995
     - 0.020
     - 0.663 to 0.985
     - mirror_cell_floor

Every binding row holds at every crossing. The headroom row mirror_cell_headroom is taken at 1.62 V, so its figures at 1.98 V are given for comparison only.

Headroom binds. Its least value is 0.346 V at fs, -40 C and 1.62 V, which is 20 mV below ss at the same point (0.366 V), so the margin to the 0.3 V limit is 46 mV. The mirror is made of nMOS devices only, and in the PDK's fs corner the thresholds of nfet_01v8 and nfet_01v8_lvt rise by 27 mV, against 15 mV and 19 mV at ss, so both Vgs in v(iin) = VSN + Vgs(Ma) + Vgs(Mf) grow.

The gain error is largest at sf and 85 C (1.211 % at 1.98 V). In sf the nMOS thresholds fall by 27 mV, more than at ff, so v(iin) sits lowest there (0.546 V at 10 pA) and Mca leaves saturation at the lowest currents. The supply moves the gain error by 0.03 points at most and the drift by 0.014 points at most, because in this bench VDD reaches the cell only through Mf and its well ring, and the bias currents come from ideal sources. The stretch row mirror_cell_floor holds at every crossing at -40 C and is withheld at every crossing at 85 C, where v(iin) falls to between 0.040 V and 0.069 V at 1 pA for the reason given in The 1 pA floor at 85 C.

The same target runs mirror_ac and mirror_recovery at sf and fs. The peak is 0 dB at every skewed point (both temperatures, both supplies). Recovery takes 35.4 ms at -40 C on both and misses its row at 85 C (239 ms at sf, 304 ms at fs), as at the three locked corners.

Window of VSN
-------------

The mirror works from 0.10 V to 0.33 V of VSN, set by the headroom at the top and by the follower's tail at the bottom. The derivation and its figures are in the bias block note (Window of VSN), beside the shift generator that must stay inside it. The own rows of the mirror and of its island that take mirror_dc run at both ends and at 0.30 V.

Mirror in its island
--------------------

mirror_island holds the same mirror inside a deep n-well guard ring on VDD, as the front end's picoampere core will (see the primitives note, mirror_island). Its bench island_dc is mirror_dc with mirror_island as the device under test, written into build/benches/ by ``make build``. signoff/smidgen.toml holds its rows mirror_island_gain_error and mirror_island_headroom, with the limits of the bare mirror's rows, and the stretch row mirror_island_floor, so every sign-off run takes the extracted island through tt, ss and ff by -40, 27 and 85 C. ``make mirror-plot`` wrote the plot and the table below.

.. image:: images/island_dc_gain.png
   :alt: gain error of the mirror in its island against input current at nine corners and temperatures

.. include:: island_dc_table.rst

Every entry lies within 0.007 points of the bare mirror's table above. The island adds the deep n-well junction and the rings' metal on VDD and VSS only, and the nMOS bodies are still on VSS through the p-tap ring, so the mirror itself sees the same circuit. The island's rows take mirror_dc only. Peaking and recovery are run on the bare mirror.

Flatness on every die
---------------------

A die is calibrated at one current, so the ratio must stay flat from 100 pA to 10 nA on every mismatch sample, not only on the nominal netlist. The kit models mismatch as a threshold shift of each device, scaled by one over the square root of its area. In weak inversion a threshold difference between Ma and Mb gives a ratio error that does not depend on the current. Towards 10 nA, Ma and Mb leave weak inversion and gm/Id falls, so the same threshold difference gives a smaller error there. Each sample's drift is therefore a fixed fraction of its own ratio error at 100 pA, and the fraction shrinks only slowly as the devices widen.

The first cell (4/8) passed on the nominal netlist (0.10 % at -40 C) and failed on the samples. We widened Ma, Mb and their cascodes, keeping L at 8 um. Each line below is ``signoff sim ... mirror_dc --corner tt --samples 40 --at temp=-40`` on the extracted cell. The first comes from commit 7730758. The variants were built by the generator from other sizes in scratch runs that are not kept, and the last line is the sign-off run of commit 79acef5. The slope is the least-squares fit of each sample's change of ratio from 100 pA to 10 nA against its ratio error at 100 pA.

.. list-table::
   :header-rows: 1

   * - Ma, Mb, Mca, Mcb (W/L of Ma)
     - ratio sigma at 100 pA (%)
     - slope
     - worst ratio_drift_pct (%)
     - samples over 0.5 %
   * - 4/8, first cell
     - 3.27
     - -0.142
     - 1.255
     - 10
   * - 6/4
     - 3.28
     - -0.093
     - 0.747
     - 5
   * - 8/2
     - 5.05
     - -0.061
     - 0.737
     - 8
   * - 8/4
     - 2.32
     - -0.083
     - 0.478
     - 0
   * - 8/8
     - 2.02
     - -0.107
     - 0.565
     - 2
   * - 10/8
     - 2.19
     - -0.097
     - 0.630
     - 1
   * - 12/4
     - 3.14
     - -0.069
     - 0.578
     - 1
   * - 12/8
     - 1.69
     - -0.093
     - 0.367
     - 0
   * - 16/8
     - 1.58
     - -0.082
     - 0.305
     - 0
   * - 12/8 as drawn, 79acef5
     - 1.59
     - -0.093
     - 0.462
     - 0

The variants above 8/8 carry the first 50 nA tail and no compensation capacitor. The drawn cell adds the tail copies and Cc, which changes the order of the random draws, so its worst sample differs from the 12/8 variant's although its sigma and slope do not. A shorter L raises the sigma more than its lower inversion level saves. We chose 12/8 because 16/8 and 20/8 need more compensation than the recovery row allows at 27 C (see Compensation), while the drift's sigma falls only from about 0.15 to 0.13 and 0.10 points.

The sign-off run of commit 79acef5 gave these figures on the 40 samples at tt (mirror_cell_flatness and mirror_cell_sigma):

.. list-table::
   :header-rows: 1

   * - temperature (C)
     - ratio sigma at 100 pA (%)
     - worst ratio_drift_pct (%)
     - mean ratio_drift_pct (%)
   * - -40
     - 1.59
     - 0.462
     - 0.124
   * - 27
     - 1.24
     - 0.272
     - 0.073
   * - 85
     - 1.00
     - 0.151
     - 0.053

The first cell's sigma was 2.5 % at 27 C and 3.3 % at -40 C. Every sample holds, and the margin at -40 C is 0.04 point. With a drift sigma of about 0.15 point at -40 C, the worst of 40 samples lies near 2.5 sigma, but the worst of 500 samples would come close to the limit. The 500-sample study of the plan will show it.

Compensation
------------

The loop around Ma has a current integrator on iin, whose unity-gain frequency is gm_a/C_in, and two more poles: the cascode node da (gm of Mca over the capacitance on da) and the follower (gm_f over the capacitance on G). With 2 pF of sensor capacitance, C_in is large and the loop is a single pole. With only tens of fF on iin, as in calibration through the pMOS mirror, the unity-gain frequency rises past both poles. The first cell's extracted Iout/Iin then peaked 14 dB to 18 dB over its low-frequency value (bench mirror_ac on commit 7730758, worst 18.2 dB at ff, 85 C, 1.62 V and 1 nA).

We put a fixed MiM capacitor (Cc, 0.46 pF at tt) from iin to VSS inside the cell, because a MiM plate adds no junction leakage. The follower's tail is three copies of Mt (150 nA), which moves its pole up and lets Cc stay small. The cascode pole moves with the current as gm_a does, so only more capacitance on iin tames it. Every picofarad on iin slows the recovery from a low input by about 18 ms at 27 C (see Recovery), so Cc is no larger than the peaking row needs at ff, where the MiM corner is low.

mirror_ac sweeps the input at 10 pA, 100 pA, 1 nA and 10 nA, each with 0, 50 fF and 2 pF on iin, and prints the largest peak as peaking_db. The own row mirror_cell_peaking holds it to at most 1 dB at every corner and temperature, at 1.62 V and 1.98 V. The sign-off run of commit 79acef5 gave 0 dB everywhere except ff at -40 C, where 10 nA with 0 F on iin peaks by 0.151 dB (1.62 V) and 0.155 dB (1.98 V) at 112 kHz. The 2 pF case never peaks.

``make study-poles`` sets a hand calculation of the loop against the schematic's response at one point, 10 nA at tt and 27 C with no sensor capacitance, and tests/test_mirror_poles.py runs the same deck in every test run. The hand values use the small-signal parameters of the operating point (BSIM4 reports cgs, cgd and cgb as negative numbers without the overlaps, so each gate capacitance is the reported value with its sign flipped, plus the overlap):

.. list-table::
   :header-rows: 1

   * - quantity
     - value
     - made of
   * - gm_a
     - 262.6 nS
     - Ma's two fingers
   * - gm of Mca
     - 333.0 nS
     - gm and gmbs of both fingers, the conductance into the cascode's source
   * - gm_f
     - 4.343 uS
     - Mf at 150 nA
   * - C_in
     - 471.6 fF
     - Cc 457.1 fF, the Mca drains 4.6 fF, Mf's gate to drain 10.0 fF
   * - C on G
     - 679.2 fF
     - the gates of Ma and Mb 674.3 fF, the tail drains 1.2 fF, Mf's well 3.7 fF
   * - C on da0 and da1
     - 60.5 fF
     - Ma's drain side and Mca's source side of both fingers
   * - w_u = gm_a / C_in
     - 0.557 Mrad/s
     - the integrator's unity-gain frequency
   * - follower pole, cascode pole
     - 6.39 and 5.50 Mrad/s
     - combined as 1/p2 = 1/p_follower + 1/p_cascode, p2 = 2.96 Mrad/s
   * - drain zero gm_a / cdg
     - 2.69 Mrad/s
     - right half-plane, from Ma's drain charge, which follows its 8 um gate

Mf's gate-source and gate-body capacitance (138 fF) is left out, because its body and source are G, which follows iin. With Iout/Iin = (1 - s/z) / (1 + s (1/w_u - 1/z) + s² / (w_u p2)), the hand values are w0 = sqrt(w_u p2) = 1.283 Mrad/s (204 kHz) and Q = 0.547. Without the drain zero the same poles give w0 1.216 Mrad/s and Q 0.458, and the shape of the response near 250 kHz is wrong, so we keep the zero.

The simulated values come from a least-squares fit of the same form to |Iout/Iin| up to 2 w0:

.. list-table::
   :header-rows: 1

   * - run
     - w0 (Mrad/s)
     - Q
     - hand over simulated, w0 and Q
   * - schematic, 1.8 V
     - 1.400
     - 0.571
     - 0.917 and 0.959
   * - extracted cell in mirror_ac, 1.62 V
     - 1.317
     - 0.560
     - 0.974 and 0.977
   * - extracted cell in mirror_ac, 1.98 V
     - 1.321
     - 0.560
     - 0.972 and 0.977

A Q of 0.56 gives no peak, which is the 0 dB that mirror_ac prints at this point. A factor of 2 in w_u moves w0 and Q by only about its square root each, so the test also holds w0 Q and w0/Q within a factor 1.5, and it shows that a doubled gm_a or a halved C_in in the hand model then fails. A fit of the complex response, tried once on the schematic and not kept, gave w0 1.20 Mrad/s and Q 0.61, so the method alone spreads the simulated values by about 15 %.

Recovery
--------

At 85 C the input side leaks about 4 pA (see The 1 pA floor at 85 C). A 1 pA input then leaves iin near 0.05 V, below VSN, with Ma off. After a step to 10 pA, about 6 pA must recharge the sensor's 2 pF and Cc by some 0.6 V before Ma takes the current again. mirror_recovery holds 1 pA (the DC operating point), steps to 10 pA, and prints the time after which the output stays within 5 % of 10 pA. The own row mirror_cell_recovery asks for at most 50 ms at every corner and temperature.

.. list-table::
   :header-rows: 1

   * - corner
     - -40 C (ms)
     - 27 C (ms)
     - 85 C (ms)
   * - tt
     - 35.4
     - 45.8
     - 272.4
   * - ss
     - 36.3
     - 46.8
     - 299.0
   * - ff
     - 34.7
     - 44.8
     - 246.4

The figures come from the sign-off run of commit 79acef5. At -40 C and 27 C the loop is not collapsed, and the time is about 5 C n U_T / I (with C the capacitance on iin): 37.7 ms for the first cell at 27 C, and 8 ms more with Cc. The first cell took 146 ms to 172 ms at 85 C, and the 12 um mirror takes 246 ms to 299 ms, because it leaks almost three times as much. The row is listed in ``signoff/pending`` with these figures. The 85 C leakage itself is left to a later issue.

Cascode on one side only
------------------------

``make study-cascode`` runs the mirror with a cascode on Mb alone and the output at V_lo, at tt and 27 C. Ma's drain then sits at iin (1.06 V at 10 nA) and Mb's at 0.43 V. The ratio falls from 0.954 at 100 pA to 0.911 at 10 nA, a drift of 4.7 %, against 0.023 % for the drawn mirror in the Results table.

The 1 pA floor at 85 C
----------------------

At 85 C the reverse-biased n+ junctions of the picoampere nodes leak about 0.84 pA per um² of junction area and 0.18 pA per um of free edge, from the kit's diode models. The input side (iin and the two da nodes) of the 12 um mirror carries about 4 pA of it. We took that from mirror_recovery: after the step to 10 pA, v(iin) rises at 2.35 V/s at tt and 85 C with about 2.5 pF on iin, which leaves 4.1 pA for the junctions (4.0 pA at ff, 4.2 pA at ss). At a 1 pA input the loop cannot supply that, so iin falls to about 0.05 V, below VSN, and the floor sweep withholds gain_error_1p_pct at tt, ss and ff (the stretch row mirror_cell_floor). The binding rows are unaffected, because their sweep starts at 10 pA, where v(iin) stays at 0.57 V or more at every locked corner (0.546 V at sf). The output side carries the same junctions, so its leakage adds to Iout about what the input side takes from Ma, and the ratio at 10 pA and 85 C stays within 1.05 %.

The attempts so far:

1. Mirror and cascodes in two rows joined by metal. The input side leaked about 3 pA, the loop collapsed up to 3.2 pA, and the output carried 2.96 pA at a 1 pA input.
2. Each finger stacked with its cascode, as drawn now. The input side of the 4 um mirror leaked about 1.5 pA. The 1.78 pA point held within 1.1 % at ff and 85 C, and 1 pA still fell below VSN.
3. Ma, Mb and their cascodes widened to 12 um, so that the ratio is flat on every die (see Flatness on every die). The input side now leaks about 4 pA, and at 85 C the loop holds from 10 pA up only.

The leakage scales with the total width of Ma and Mca, because the gaps are at their minimum length. A narrower mirror would leak less but fails the flatness row, so less leakage must come from another route. We leave the 1 pA point at 85 C open, as printed by sign-off, with the reason in ``signoff/pending``. A later issue takes on the 85 C leakage.

Bias block
==========

The bias block gives the front end every voltage and current that the mirror and the converter need, so that no ideal source stays in the front end. It holds three circuits: a specific-current extractor with its start-up, a current-mode reference whose resistor string gives V_lo and V_hi, and a shift generator that holds VSN. The block is on schematic only (cell ``bias`` with no layout). Its layout comes with the front end.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - VDD, VSS
     - supply
     - 1.8 V and ground
   * - VSN
     - out
     - shifted source of the mirror, about 0.25 V, sinks the mirror's and the splitter's currents
   * - V_lo, V_hi
     - out
     - comparator threshold 0.80 V (low-pass filtered) and reset level 1.25 V
   * - ibias
     - out
     - 50 nA sourced into the mirror's tail diode
   * - icas
     - out
     - 20 nA sourced into the mirror's cascode bias diode
   * - icomp, idelay, ibuf
     - out
     - 50 nA each, sourced into the comparator, the delay chain and the V_hi buffer of the converter

Every output current is a copy of the extractor's unit, so it follows the extractor over corners and temperature. Every device is drawn at L of 0.5 um or more, because the block leaks into the static budget at ff and 85 C.

Specific-current extractor
--------------------------

The extractor follows the paper's section III (Fig. 3). M2 and eight copies of it (M1) run in weak inversion at equal currents, so the source of M1 sits U_T ln 8 above VSS. MR carries that voltage in its triode region, with its gate on the diode MD in strong inversion. The loop settles where I = 2 n μCox (S_R² / S_D) V_x², a multiple of the specific current, so the current follows μCox U_T² and not the threshold. MD is two devices of 0.5/20 in series, because the kit's models stop at L = 20 um and a single 0.5/20 left MD in moderate inversion, where the current spread 2.3 times over corners and temperature. A cascode Mc holds M1's drain, which cut the current's change from 1.62 V to 1.98 V from 11 % to about 4 %.

.. list-table::
   :header-rows: 1

   * - device
     - connection (d, g, s, b)
     - W/L (um)
     - reason
   * - Mpa, Mpb, Mpc
     - pg, ng or sg, pg, VDD, VDD
     - pfet_01v8_lvt 4/16
     - 1:1:1 mirror, Mpa diode-connected
   * - M2
     - ng, ng, VSS, VSS
     - 4/4
     - weak inversion diode
   * - M1
     - y, ng, x, VSS
     - eight copies of 4/4
     - weak inversion, eight times M2
   * - Mc
     - pg, sg, y, VSS
     - 4/1
     - cascode of M1
   * - MR
     - x, sg, VSS, VSS
     - 0.5/20
     - triode, sets the current with MD
   * - MD
     - sg, sg, VSS, VSS
     - two of 0.5/20 in series
     - strong inversion diode
   * - Mt
     - tail, ng, VSS, VSS
     - three of 4/4 in parallel
     - the reference amplifier's tail, three units, for the slew of pr at power-up

At tt and 27 C each branch carries 79 nA, and the 2.3/16 output copies carry 50 nA. The extractor's current (read at ibias) runs from 36.7 nA at ss, -40 C and 1.62 V to 63.6 nA at ff, 85 C and 1.98 V, a maximum over minimum of 1.73 across tt, ss and ff by -40 to 85 C at both supply ends (Results). The paper reports its maximum over minimum below 2 and close to it. The mirror's tail of three ibias copies therefore runs from 110 nA to 191 nA, and every bias of the front end must take this spread.

Start-up
~~~~~~~~

The extractor has a state with no current and a second, far weaker operating point. A start node charges from VSS on an nfet gate capacitor (8/16) through a copy of the extractor's unit. While it is low, two pfets of 0.5/1 inject current into ng and sg. Injecting into ng alone did not start the loop, because MR stays off until MD conducts. Once the extractor runs, its copy pulls the start node to VDD and both injectors carry only leakage. A copy that carries only the weak point's current charges the capacitor too slowly to end the injection.

The reference has its own start node, pulled up by a 0.5/16 copy of the extractor (about 13 nA) and pulled down by a sense nfet of 1/4 whose gate is on node a. While node a is low, the kick (nfet 0.5/1) pulls the branch gates pr down, so both branches start together. A kick into node a left the reference in a state with a near -0.9 V and both pnps off at ss, -40 C and 1.62 V.

The start-up branch carries 7.8 nA to 19.1 nA once the block runs (bias_startup's startup_na, every corner, temperature and supply end), almost all of it the reference's pull-up through the sense device.

Note that the extractor's start node is a power-on start-up. With the supply held, a dip that stops the extractor while the start node stays high would not be restarted, because nothing discharges that node but leakage. This is not simulated. In DC the block's states with no current remain solutions, so both benches start their operating points from a nodeset.

Reference
---------

An amplifier holds nodes a and b equal. Each branch carries VBE/R1 through R1 and the current of its pnp. Q2 is eight copies of Q1 (pnp_05v5_W0p68L0p68) with R2 in series, so both pnps carry (U_T ln 8 + V_os)/R2, and each branch carries VBE/R1 plus that PTAT current. A third copy of the branch device drives the string, so V_hi = I (R_hi + R_lo) and V_lo = I R_lo. Every resistor is res_xhigh_po of 0.35 um, so the sheet resistance and its temperature coefficient cancel in V_hi and V_lo, and R1/R2 sets the balance of VBE and U_T.

.. list-table::
   :header-rows: 1

   * - device
     - connection
     - size
     - reason
   * - Mpra, Mprb, Mpro
     - a, b or V_hi, pr, VDD, VDD
     - pfet_01v8_lvt 16/16
     - branch and string currents, matched for the drift on mismatch samples
   * - Mia, Mib
     - load or pr, b or a, tail, VSS
     - nfet_01v8_lvt 16/4 and 32/4
     - amplifier inputs, b on the diode side of the load
   * - Mla, Mlb
     - load or pr, load, VDD, VDD
     - pfet_01v8_lvt 4/16
     - amplifier load
   * - Q1, Q2
     - c and b on VSS, e on a or e2
     - one and eight pnp_05v5_W0p68L0p68
     - VBE and ΔVBE
   * - R1a, R1b
     - a or b to VSS
     - 540 um in nine segments
     - VBE/R1, 3.98 MΩ
   * - R2
     - b to e2
     - 79 um in two segments
     - PTAT current, 0.58 MΩ
   * - R_hi, R_lo
     - V_hi to tap, tap to VSS
     - 192.9 um and 342.85 um
     - the string, V_lo/V_hi = 0.64
   * - R_f, C_f
     - tap to V_lo, V_lo to VSS
     - 120 um, cap_mim_m3_1 50 by 50 um
     - V_lo filter

Node b is the more sensitive one, because it sees R1 in parallel with R2 and Q2, so it goes to the diode side of the amplifier's load to keep the loop's feedback negative. While neither pnp conducts, any a = b balances the loop, and on mismatch samples at -40 C and 1.62 V the block stayed there with V_hi near 0.55 V. The input on a is therefore twice as wide as the one on b, so the amplifier settles with b about 20 mV above a. On that plateau it then pulls pr down until the pnps conduct. The offset is PTAT in weak inversion and adds to ΔVBE, which R2 takes into account. The generator refuses an input on a that is not the wider one.

The amplifier's tail is three units. pr drives the gates of five large pfets (the two branches, the string and the shift generator's two copies), several pF in all. At power-up the offset pulls pr down until the pnps conduct, and with a tail of one unit pr then came back at about 25 mV/us, so V_hi stayed near 1.95 V for about 20 us at 85 C and a 1.98 V supply, and near 1.75 V at -40 C. The converter's first pulses then carried too much charge for up to 2.2 periods at 10 nA (converter note, Power-up). With three units V_hi no longer overshoots and approaches its level from below. The larger tail moved the amplifier's offset from 23.0 mV to 25.2 mV at tt and 27 C and V_hi from 1.252 V to 1.267 V, while the drift over temperature stayed at 0.32 % (tt, 1.62 V). Narrowing the input on a brought V_hi back but raised the drift to 1.3 % and more, so the string was shortened by 1.34 % instead (195.5 um and 347.5 um before).

Hand calculation
~~~~~~~~~~~~~~~~

smidgen/bias_hand.py works out the reference from the kit's model cards: the resistors from the xhigh_po sheet, width and head resistance (one 60 um segment is 442.34 kΩ, which a DC sweep of that segment alone reproduces within 0.01 %), the offset n U_T ln 2 with n = 1.3 assumed, Q2's current (ΔVBE + V_os)/R2, Q1's current V_os/R1 higher, ΔVBE = n_f U_T ln(8 I_Q1/I_Q2), and VBE of Q1 from its saturation current. At tt and 27 C it gives VBE = 0.686 V, an offset of 23.3 mV, a branch current of 315.1 nA, V_hi = 1.2442 V and V_lo = 0.7962 V. The simulated operating point of the same netlist gives v(a) = 0.6904 V, b - a = 25.2 mV, V_hi = 1.2531 V and V_lo = 0.8019 V (the test's deck run on commit 44358bb). The hand offset assumes the input pair in weak inversion, and the tail of three units moves it towards moderate inversion, which accounts for most of the 0.7 % between the hand and simulated V_hi. With the tail of one unit and the longer string the simulation gave b - a = 23.0 mV and V_hi = 1.2518 V against the hand's 1.2611 V. tests/test_bias_hand.py runs that operating point and holds VBE within 10 mV, the offset within 3 mV, V_hi within 2 % and V_lo/V_hi within 0.2 % of the hand values, so a factor of 2 in a resistor or a swapped tap (0.36 for 0.64) fails.

V_lo filter
~~~~~~~~~~~

V_lo drives only the comparator's gate, so R_f (120 um, 0.89 MΩ) carries no DC. With the string's Thevenin resistance at the tap (R_hi in parallel with R_lo, 0.92 MΩ), C_f of 5.0 pF sees 1.81 MΩ. The corner is 1/(2π · 1.81 MΩ · 5.0 pF) = 17.6 kHz, and at 100 kHz the filter attenuates by a factor of 5.8 (15.2 dB) with one pole. Nothing has simulated the ripple at V_lo yet.

Window of VSN
-------------

The shift generator must hold VSN where the shifted-source mirror works. The mirror works from 0.10 V to 0.33 V of VSN, and the own rows of the mirror and of its island that take mirror_dc run at both ends and at 0.30 V, on the extracted cells.

The top is set by the headroom at ss, -40 C and 1.62 V. Ma's body is on VSS, so v(iin) = VSN + Vgs(Ma) + Vgs(Mf) rises faster than VSN. Vgs(Ma) at 10 nA grows by 21 mV from 0.3 V to 0.4 V of VSN, which gives a slope of 1.21 by hand, and the extracted cell gives 1.23. From 0.366 V at 0.30 V the headroom reaches its limit of 0.3 V at 0.354 V, by hand and in simulation. We keep 24 mV from that edge, because at the skewed corner fs the headroom is 20 mV lower (0.308 V at 0.33 V). Above about 0.40 V the output cascode Mcb leaves saturation with iout at V_lo, but the drift reaches 0.5 % only near 0.49 V at 85 C.

The bottom is set by the gate. G sits at VSN + Vgs(Ma), and the follower's tail keeps its 150 nA only while G is above its knee, which we take as 95 % of the tail's saturated current. By hand, VSN_min = G_min - Vgs(Ma, 10 pA). With the knee at 90 mV and Vgs at 21 mV (ff, 85 C) this is 76 mV once Ma's body effect is followed. The input side leaks about 4 pA at 85 C, so Ma carries only about 6 pA, and the estimate becomes 93 mV. In the extracted cell G at 10 pA crosses the knee at 91 mV. Below the knee the follower runs on less current and the mirror still works. The drift on the nominal netlist at ff and 85 C reaches 0.5 % near 0.037 V, where Mca leaves saturation at the low currents. The gain error collapses below 0.025 V as G reaches VSS. We put the bottom at 0.10 V, where G stays above the knee at every corner. The 1 pA point at 85 C is lost to leakage at every VSN (shifted-source mirror note, The 1 pA floor at 85 C). At 27 C it holds down to 0 V.

.. list-table::
   :header-rows: 1

   * - corner and temperature
     - Vgs of Ma at 1 pA, VSN 0.1 V and 0.3 V (V)
     - Vgs of Ma at 10 pA, VSN 0.1 V and 0.3 V (V)
     - knee of the tail (V)
   * - tt, -40 C
     - 0.224 and 0.277
     - 0.290 and 0.342
     - 0.073
   * - tt, 85 C
     - -0.065 and -0.005
     - 0.037 and 0.095
     - 0.090
   * - ss, -40 C
     - 0.239 and 0.292
     - 0.306 and 0.357
     - 0.074
   * - ss, 85 C
     - -0.050 and 0.011
     - 0.052 and 0.110
     - 0.091
   * - ff, -40 C
     - 0.208 and 0.261
     - 0.275 and 0.326
     - 0.073
   * - ff, 85 C
     - -0.081 and -0.020
     - 0.021 and 0.079
     - 0.090

.. list-table::
   :header-rows: 1

   * - VSN (V)
     - headroom_v, ss, -40 C, 1.62 V
     - ratio_drift_pct, ff, 85 C
     - worst ratio_drift_pct of 40 samples, tt, -40 C and 85 C
     - gain_error_pct, ff, 85 C
   * - 0.000
     - 0.743
     - 0.621
     - 0.386 and 0.472
     - 66.2
   * - 0.025
     - 0.711
     - 0.534
     - 0.392 and 0.405
     - 5.06
   * - 0.050
     - 0.680
     - 0.462
     - 0.399 and 0.348
     - 2.05
   * - 0.100
     - 0.616
     - 0.337
     - 0.413 and 0.256
     - 1.61
   * - 0.300
     - 0.366
     - 0.070
     - 0.462 and 0.151
     - 1.05
   * - 0.330
     - 0.329
     - 0.053
     - 0.469 and 0.152
     - 0.96
   * - 0.350
     - 0.304
     - 0.046
     - 0.473 and 0.152
     - 0.89
   * - 0.375
     - 0.274
     - 0.034
     - 0.479 and 0.151
     - 0.78

At the two ends the peak of mirror_ac stays at 0 dB except at ff and -40 C (0.170 dB at 0.10 V and 0.149 dB at 0.33 V, 1.62 V). mirror_recovery takes 34.5 ms to 48.2 ms at -40 C and 27 C, the largest at ss, 27 C and 0.10 V. At 85 C it takes 147 ms to 191 ms at 0.10 V and 263 ms to 316 ms at 0.33 V, so the known miss at 85 C is smaller at the bottom of the window. The generator's 0.25 V lies in the upper half, 80 mV below the top.

The Vgs table comes from benches/studies/vsn_devices.sp and the sweeps from ``make study-vsn``, both on commit 4f5ceda. The rows at both ends come from ``signoff run signoff/smidgen.toml --only spec`` on commit 06d7899. mirror_ac and mirror_recovery were run at the two ends for this study only, and the island's rows at the ends only through island_dc.

Shift generator
---------------

A diode-connected nfet biased from the extractor, as the plan first drew it, gives VSN = Vgs, which falls by about 0.9 mV/K. With 345 nA into a 20/1 diode, VSN ran from 0.42 V at 85 C to 0.54 V at -40 C at tt, ss and ff, 115 mV wide, and highest at -40 C where the mirror's headroom binds. The mirror's window is 0.10 V to 0.33 V (Window of VSN), so we use a flipped follower from the reference instead.

A copy of the reference's branch current (pfet_01v8_lvt 8/16, 157 nA) runs through a replica diode Msd (8/4) into R0 (220 um, 1.62 MΩ to VSS). An equal copy biases the follower Msf (8/4), whose source is VSN and whose drain drives the gate of the shunt Msh (1/4, VSN to VSS). The replica and the follower carry equal currents at equal source voltages, so their Vgs cancel and VSN = I R0. Like V_lo and V_hi, VSN is a resistor ratio times the reference's voltage, so it keeps the reference's flatness over corners and temperature. The shunt sinks the mirror's cascode bias and the mirror's and splitter's currents.

The loop has two poles, at the follower's drain X and at VSN. With gm_f of the follower, gm_sh of the shunt and C_X, C_S on the two nodes, its characteristic polynomial is s² C_S C_X + s gm_f C_X + gm_f gm_sh, so the damping is ζ = 0.5 sqrt(gm_f C_X / (gm_sh C_S)). Without a capacitor the loop oscillated between 0.10 V and 0.38 V. The capacitor therefore sits on X (Cs, cap_mim_m3_1 31 by 31 um, about 2 pF), and capacitance on VSN takes margin away. The mirror's sources will add such capacitance in the front end. With 2 pF on X the loop settled without ringing from a 20 nA step at tt, 27 C, ff, -40 C and ss, 85 C, and it still settled with 3 pF more on VSN. A first try with 1 pF on VSN had passed a transient with Gear at 1 us steps, which damps the ringing. With the trapezoidal method at 20 ns steps it still rang by 50 mV. The own row shift_voltage_step therefore runs that step with the trapezoidal method.

VSN is 0.254 V to 0.259 V at tt, ss and ff by -40 to 85 C, and 20 nA of load moves it by 0.03 mV to 0.04 mV (Results). On 40 mismatch samples at tt it runs from 0.245 V to 0.272 V (sign-off run on commit 7ef45e7). With the reference amplifier's tail of one unit it was 0.251 V to 0.255 V and 0.242 V to 0.270 V. The own rows shift_voltage and shift_voltage_samples hold it inside the window, and the mirror's own rows run at both ends of the window.

Benches and rows
----------------

**bias_dc.** One ngspice process per corner and supply steps the temperature from -40 C to 85 C in 5 C steps, once with no load on VSN and once with 20 nA sourced into it. It then switches 20 nA onto VSN at 10 us in a transient at -40, 27 and 85 C and prints the swing of VSN from 40 us to 60 us (vsn_step_mv). The mirror's two bias diodes load ibias and icas (so icas returns its current into VSN, as in the front end), and icomp, idelay and ibuf are held at 0.6 V. smidgen/bias_measure.py prints V_lo and V_hi at 27 C, their drifts over temperature as (max - min) over the 27 C value, the worse of the two as drift_pct, the lowest and highest VSN over both sweeps (each printed as vsn_v), the extractor current at 27 C and its range, and the block's supply current, including its output currents.

**bias_startup.** One process per corner, temperature and supply. It takes the operating point at vdd, then ramps the supply from 0 V to vdd in 1 us and in 1 ms with no initial condition, each run to 2.5 ms. A ramp has started when, from some time on, the extractor stays within 10 % of its DC current and V_lo and V_hi within 1 % of theirs. started is 1 when both ramps settle by 2 ms. The bench also prints each ramp's settling time and the start-up branch's current in the running state.

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - limit
     - where
   * - reference_drift
     - bias_dc.drift_pct
     - at most 2 %
     - tt, ss, ff at 1.62 V and 1.98 V
   * - reference_drift_samples
     - bias_dc.drift_pct
     - at most 2 %
     - 40 mismatch samples at tt, 1.62 V
   * - shift_voltage
     - bias_dc.vsn_v
     - 0.10 V to 0.33 V
     - tt, ss, ff at 1.62 V and 1.98 V
   * - shift_voltage_samples
     - bias_dc.vsn_v
     - 0.10 V to 0.33 V
     - 40 mismatch samples at tt, 1.62 V
   * - shift_voltage_step
     - bias_dc.vsn_step_mv
     - at most 1 mV
     - tt, ss, ff at 1.62 V and 1.98 V, each at -40, 27 and 85 C
   * - bias_startup
     - bias_startup.started
     - 1
     - tt, ss, ff by -40, 27 and 85 C at 1.62 V and 1.98 V

Every row runs on the schematic (its ROW/schematic item) until the front end is laid out. The fault shift_cap_removed leaves Cs out of the generator, and shift_voltage_step must then fail (vsn_step_mv near 275 mV).

Results
-------

.. include:: bias_table.rst

Every row holds at every point. The drift stays below 0.37 % at the corners (0.28 % with the amplifier's tail of one unit), and the curve is bowed, with V_hi highest near 30 C. V_lo and V_hi move by 0.2 % from 1.62 V to 1.98 V. vsn_step_mv is 0.000 mV at every point, against 275 mV with Cs left out, and no ramp of this run was run again. The converter's swing scales with V_hi - V_lo, so this is a part of row 3 (line regulation), which the front end measures later.

On 40 mismatch samples at tt (``signoff sim signoff/smidgen.toml bias_dc --corner tt --schematic --samples 40`` on commit ea4ddb3), V_hi runs from 1.211 V to 1.282 V (sigma 1.5 %), the drift from 0.10 % to 1.08 %, VSN from 0.242 V to 0.270 V, and vsn_step_mv is 0 on every sample. The drift spreads because the branch devices' and the amplifier's mismatch adds a PTAT error to ΔVBE. With the first sizes (branch devices 8/8, inputs 4/2) the worst drift of 40 samples was 2.25 %, so those devices were enlarged. With the tail of three units and the shorter string, the sign-off run of ``bash .ci/run`` on a fresh clone of commit 7ef45e7 gave a drift of 0.056 % to 1.267 % on the same 40 samples (reference_drift_samples).

bias_startup ran on 40 mismatch samples at tt at each temperature and supply end on commit ea4ddb3 (``signoff sim signoff/smidgen.toml bias_startup --corner tt --schematic --samples 40 --at temp=T --at vdd=V``). All 240 runs started, the slowest 1 ms ramp settling at 0.93 ms. Four of them were run again by the bench (design review, B6). Commit 5f79cda, which these tables come from, changed only the output copies of ibias and icas, from 2.5/16 and 1.0/16 to 2.3/16 and 0.8/16, and the samples were not run again after it.

Operating point at tt and 27 C
------------------------------

From an ``op`` of the schematic with bias_dc's loads at 1.8 V:

.. list-table::
   :header-rows: 1

   * - node
     - voltage (V)
   * - pg, ng, sg
     - 1.240, 0.500, 0.793
   * - x, y
     - 0.068, 0.262
   * - start, ref_start
     - 1.800, 0.002
   * - pr, a, b, e2
     - 1.231, 0.690, 0.713, 0.632
   * - tail, load
     - 0.344, 1.292
   * - V_hi, V_lo, VSN
     - 1.252, 0.801, 0.253
   * - shift_gate, shift_r, shift_drain
     - 0.810, 0.254, 0.618

Static current
--------------

The block draws 1.81 uA at tt and 27 C and 1.96 uA at ff, 85 C and 1.98 V, including the output currents it sources. At ff and 85 C this is split as follows (device currents of the same ``op``), against the lines of the plan's static budget:

.. list-table::
   :header-rows: 1

   * - part
     - ff, 85 C, 1.98 V (uA)
     - budget at ff, 85 C (uA)
   * - extractor (three branches) and start-up branch
     - 0.32
     - 0.5
   * - reference (two pnp branches, string, amplifier tail)
     - 1.04
     - 1.15
   * - shift generator (replica and follower)
     - 0.32
     - 0.25
   * - ibias and icas, into the mirror
     - 0.09
     - within the mirror's 0.28
   * - icomp, idelay, ibuf, into the converter
     - 0.19
     - within those blocks' lines
   * - total of the block
     - 1.96
     -

The table is the block with the amplifier's tail of one unit. The tail of three units adds two units of the extractor's current to the reference, 0.15 uA to 0.22 uA over the corners, which puts the reference at about 1.26 uA at ff and 85 C, 0.11 uA over its line (fe_static's reference branch, converter note, Static current). The shift generator is 0.07 uA over its line, the price of a VSN that does not move with temperature. The extractor's line has 0.18 uA to spare, and the front end stays far inside row 6 (converter note, Static current). Note that the mirror's tail is three copies of ibias, so at ff and 85 C the mirror takes 0.19 uA of tail from VDD on top of the 0.09 uA above, 0.28 uA against its line of 0.28 uA for tail and biases.

Simulation
----------

Both benches have settings of their own, each found on a failing run and given in the deck with its reason:

- bias_dc solves each temperature as its own operating point, from a nodeset that follows temperature as the tt corner does. A ``.dc temp`` sweep stalled at single points on some corners and mismatch samples, and gmin stepping then found solutions at kV, where the res_xhigh_po model's voltage coefficient makes its resistance negative.
- Both decks give every node a shunt of 1e-15 S (``rshunt``), a femtoampere per volt beside the block's tens of nA. It removed singular matrices at the resistors' inner nodes in DC and a timestep too small at Q1 in one transient.
- bias_startup integrates with Gear at steps of at most 1 us. A ramp whose V_lo, V_hi, VSN or node a goes beyond 5 V either way, or whose V_hi ends outside 1.0 V to 1.5 V, is run again with first-order Gear at 0.5 us, and the bench prints retried_fast or retried_slow. The second run is judged as it comes, so a block that does not start fails in both.
- Under ngspice's HSPICE compatibility (which signoff sets for sky130), reltol 1e-5 or 1e-4 made the transients run for minutes, so neither is used.
- Gear integration damps ringing, so the step of shift_voltage_step uses the trapezoidal method at 20 ns steps.

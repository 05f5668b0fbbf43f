Sawtooth converter
==================

The converter turns the mirror's copy of the sensor current into a pulse frequency, after the paper's section V (Fig. 5). The current discharges the ramp node, which carries C_int. When the ramp falls to V_lo the comparator trips and the reset joins the ramp to the reservoir C_res, which a buffer holds at V_hi between pulses. The charge is shared, the ramp rises above V_lo, the comparator releases, and a delay later the reset opens. The converter sits in the front end's schematic (cell ``frontend``, no layout yet) between the shifted-source mirror and the bias block.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - VDD, VSS
     - supply
     - 1.8 V and ground
   * - ramp
     - analog
     - C_int, discharged by the mirror's output
   * - V_lo, V_hi
     - in
     - comparator threshold (0.80 V) and reservoir level (1.25 V), from the bias block
   * - icomp, idelay, ibuf
     - in
     - 50 nA each from the bias block, sourced into the converter's nMOS diodes
   * - fout
     - out
     - high while the reset is on, 0 to VDD

After a reset the ramp starts from V_lo + Vs, with

    Vs = (V_hi − V_lo) · C_res / (C_res + C_int + C_p)

and it falls at I / (C_int + C_p), so f = I / ((C_int + C_p) · Vs + I · t_dead). With C_int = 1.000 pF, C_res = 5.000 pF and C_p = 15 fF, Vs is 0.374 V by hand. The swing that fe_reset measures at tt and 27 C, from the ramp's lowest level to its top after the reset, is 382 mV (CI run on commit d3f005b). It is larger than the hand value by the reset's gate kicks (in a run of the converter alone the ramp dipped about 2 mV as the reset turned on and rose about 3 mV as it opened) and by five sixths of the ramp's fall below V_lo before the reset turns on, because the charge sharing lowers the top by only a sixth of that fall. The frequency is about 260 Hz at 100 pA and 26 kHz at 10 nA.

Circuit
-------

**Capacitors.** C_int and C_res are the two groups of the MiM unit array of the primitives (16 and 80 units of cap_mim_m3_1, 5.44 um square), so the swing is a ratio of units of one array. Both bottom plates are on VSS.

**Comparator.** An nMOS pair (nfet_01v8_lvt 4/1) compares the ramp with V_lo on a tail of four icomp copies (200 nA). The ramp drives the diode side of the pfet_01v8_lvt load, so the node that swings is on the V_lo side and the ramp sees little kickback. The second stage is a pfet equal to the load on a sink of four icomp copies, so it trips close to the pair's balance, about 1 mV to 3 mV below V_lo in runs of the converter alone. It draws its sink current only while the comparator is tripped. Once the second stage rises, a feedback switch sinks about 25 nA from the first stage, which speeds the edge and gives a small hysteresis.

**Delay chain.** Two current-starved stages stretch the comparator's output (node trip). The first pulls its node (stretch) low at once and lets it rise on a pfet current source biased from idelay, with an nfet gate capacitor on the node. The second pulls its output (delayed) high at once and low on two idelay copies. Every path from VDD to VSS runs through one starved device, so no input level draws more than the stage's bias.

**Reset.** A NOR gate of trip and delayed drives the gate of the reset pfet (pfet_01v8 16/0.5). The reset is on while either input is high. It turns on with the comparator, is held while the ramp is below V_lo, and opens one stretch after the comparator releases, so no state of the converter can stop it. The reset pfet's source and body are the reservoir, in an n-well of its own, so its drive does not move with VDD. An inverter drives fout from the reset's gate.

**V_hi buffer.** A follower (nfet_01v8_lvt pair 8/8 on four ibuf copies, pfet_01v8_lvt load 2/8) has the reservoir as its load capacitor and restores it between resets. The reset takes about 74 mV from the reservoir. The buffer's 200 nA tail slews it back at up to about 35 mV/us, and it is within 1 mV of its level about 8 us after the reset, inside the 38 us period at 10 nA (a run of fe_reset's deck at 10 nA and 1.8 V that also saved the reservoir, tt and 27 C, with the reset of 8/0.5, which shares the same charge). The tail was two copies at first, and at power-up the reservoir then charged too slowly for the converter to pulse steadily within two periods at 10 nA (Power-up).

Every logic and switch device has L of 0.5 um or more, because a minimum-length pfet leaks tens of nA at ff and 85 C.

.. list-table::
   :header-rows: 1

   * - device
     - connection (d, g, s, b)
     - W/L (um)
     - reason
   * - C_int
     - ramp, VSS
     - 16 units of cap_mim_m3_1 5.44 by 5.44
     - 1.000 pF at tt
   * - C_res
     - res, VSS
     - 80 units of cap_mim_m3_1 5.44 by 5.44
     - 5.000 pF at tt
   * - bias diodes
     - icomp, idelay or ibuf, itself, VSS, VSS
     - nfet_01v8 1/4
     - take the bias block's 50 nA, every copy is the same device
   * - Mip, Min
     - comp_diode or comp_out, ramp or V_lo, comp_tail, VSS
     - nfet_01v8_lvt 4/1
     - comparator pair
   * - comparator tail
     - comp_tail, icomp, VSS, VSS
     - four copies of 1/4
     - 200 nA
   * - Mld, Mlo
     - comp_diode or comp_out, comp_diode, VDD, VDD
     - pfet_01v8_lvt 1/1
     - load mirror
   * - Msp
     - trip, comp_out, VDD, VDD
     - pfet_01v8_lvt 1/1
     - second stage, equal to the load
   * - second-stage sink
     - trip, icomp, VSS, VSS
     - four copies of 1/4
     - 200 nA while tripped
   * - Mfs, Mfl
     - comp_out, trip, feedback, VSS and feedback, icomp, VSS, VSS
     - 0.5/0.5 and 0.5/4
     - positive feedback, limited to about 25 nA
   * - Mpb, Mpn
     - vbp, vbp, VDD, VDD and vbp, idelay, VSS, VSS
     - pfet_01v8 1/4 and nfet_01v8 1/4
     - pfet bias of the first stage
   * - first stage
     - stretch; Mcp 1/4 from VDD, switches 0.5/0.5
     - pfet_01v8 and nfet_01v8
     - starved rise, fast fall
   * - Mcap
     - VSS, stretch, VSS, VSS
     - nfet_01v8 0.5/0.5
     - stretch capacitor
   * - second stage
     - delayed; switches 0.5/0.5, two idelay copies to VSS
     - pfet_01v8 and nfet_01v8
     - fast rise, starved fall
   * - NOR
     - rst from trip and delayed
     - nfet_01v8 0.5/0.5, two pfet_01v8 1/0.5 in series
     - drives the reset's gate
   * - Mreset
     - ramp, rst, res, res
     - pfet_01v8 16/0.5
     - reset switch in its own n-well, wide enough to finish the charge sharing within the shortest held reset
   * - fout inverter
     - fout, rst
     - nfet_01v8 2/0.5, pfet_01v8 4/0.5
     - output
   * - Mbp, Mbn
     - buffer_diode or res, V_hi or res, buffer_tail, VSS
     - nfet_01v8_lvt 8/8
     - follower pair, res fed back
   * - buffer tail
     - buffer_tail, ibuf, VSS, VSS
     - four copies of 1/4
     - 200 nA
   * - Mbd, Mbo
     - buffer_diode or res, buffer_diode, VDD, VDD
     - pfet_01v8_lvt 2/8
     - follower load

The converter's own branches take 0.6 uA at the bias block's typical 50 nA: 250 nA in the comparator's diode and tail, 100 nA in the chain's two bias diodes and 250 nA in the buffer's diode and tail. The plan's budget gives these parts 1.2 uA at tt and 27 C. The branches of the whole front end, as fe_static measures them, are under Static current.

Ramp capacitance
----------------

The ramp carries C_int and the junctions and gates of the devices on it: the mirror's output cascodes, the comparator's input and the reset's drain. ``make study-ramp`` holds the ramp at 1.0 V in a small-signal run of the front end's schematic at tt and 27 C and reads its capacitance. With the target's recipe run by hand on commit d3f005b's netlist it gave 1.01461 pF at 1 kHz and 10 kHz, so C_p is 14.6 fF on the schematic, which writes no junction areas (12.4 fF on commit 3fb59e5, before the reset was made twice as wide). The array's own wiring, extracted from mim_array, adds about 35 fF to C_int (29.2 fF to the bottom plate, 3.0 fF to C_res and 2.3 fF to the substrate, primitives note). The datasheet value is therefore C_int + C_p = 1.05 pF (1.0496 pF), and the own row ramp_capacitance asks for c_ramp_pf within 30 % of it, 0.735 pF to 1.365 pF.

fe_linearity measures c_ramp_pf at every current as the charge that the mirror's output current removes between the fixed ramp levels 1.1 V and 0.9 V, over 0.2 V. The current is read at the mirror's two output cascodes, because the test mode that routes the mirror's output to itest is not built yet. At tt and 27 C it gives 1.0144 pF to 1.0145 pF against the small-signal 1.0146 pF (CI run on commit d3f005b). The kit's MiM corners move C_int by about 15 % (1.168 pF at ss and 0.874 pF at ff). With C_int halved (the fault cap_halved_slope), c_ramp_pf fell to 0.512 pF at tt, 0.589 pF at ss and 0.442 pF at ff in the CI run on commit 3fb59e5, far below the row.

Benches
-------

Both benches run the front end's schematic as a whole, with cal = 0, test = 0, code 0 and itest held at 1.0 V. Nothing is on iref until the calibration path is built, so a source holds it 0.2 V below VDD. Both start from the front end's own operating point at tt and 1 nA with the comparator released, fitted in temperature (and in fe_linearity, for iin and G, in the decade of the sensor's current), which keeps every node within a few tens of mV of the operating point at tt, ss and ff. The first nodesets were bias_dc's values with hand values of iin and G, 40 mV to 0.33 V off, and from them Newton ran past itl1 on 167 of the 258 operating points of fe_reset's 43 runs at -40 C, where gmin stepping once ended on a root at kV (design review, U6 and U7). Each transient starts from ``.ic`` on the ramp 40 mV above the run's own V_lo, so the first pulse comes soon and finds a full reservoir, and every counted period runs from one rise of fout to a later one. V_lo is read at the start of a first, short transient, because it moves by several mV from one mismatch sample to the next. The start was 10 mV at first, but the comparator's threshold spreads by about 8 mV (sigma) over mismatch samples, and 6 of 40 samples at tt and -40 C then started tripped. fe_linearity fails a run in which fout is high at the start, which would mean that the comparator started tripped and joined the ramp's start to the reservoir.

**fe_linearity** runs 5 currents from 100 pA to 10 nA, log-spaced, in one ngspice process per corner and temperature (``make linearity-full`` runs 17). It counts one period at 100 pA and two at the others, fits f = a I + b by least squares on relative error and prints the largest error as line_error_pct (row 2). It also prints c_ramp_pf at every current, the frequencies at 100 pA and 10 nA, and at 10 nA the timing of the first reset: comparator_delay_us (from the moment the ramp falls through the comparator's own trip level to the rise of fout), held_reset_us (the width of fout) and their sum dead_time_us. The trip level is taken at 100 pA, where the ramp falls at about 100 V/s, as the ramp's height over V_lo where the comparator's output leaves VSS (a fifth of the supply), and printed as trip_offset_mv. Half the supply would not do, because at 85 C the output stalls near 0.85 V until the reset has already moved the ramp. Timed from V_lo, the delay carried each sample's offset over the slope and read -1.8 us to 2.4 us on 40 samples at 85 C.

**fe_reset** runs 1 nA at supplies of 1.62 V, 1.8 V and 1.98 V in one process and takes the ramp's rise across the second reset, from its lowest level to its top within 1 us of the reset opening. It prints residual_pct, the largest change of that swing at 1.62 V and 1.98 V against 1.8 V, for the own row reset_residual. Its limit of 0.5 % is half of row 3, because the swing sets the frequency directly and the rest of row 3 is left to the reference and the dead time.

On one mismatch sample a transient took one step into another solution of the bias block, and V_lo went from 0.805 V to 1.15 V between two time points while nothing moved in the converter. The same run at a tenth of the step kept V_lo within 0.1 mV. Both benches therefore run a transient again at a tenth of the step when V_lo moves by more than 5 mV in it, and print how many they ran again (retried_points, retried_supplies). The measurement fails a run in which V_lo still moves by more than 5 mV.

The measurements are ``smidgen.converter_measure`` with its unit cases in ``tests/test_converter_measure.py``. Each transient's step is a two-thousandth of the run, and reltol is 1e-5. With the default reltol the same held reset came out up to a third longer or shorter from one pulse to the next. A step of a twenty-thousandth of the run gave the same frequencies within 0.001 % at tt and 27 C, in seven times the time.

Results
-------

The tables are the figures of fe_linearity and fe_reset on the front end's schematic at tt, ss and ff by -40, 27 and 85 C, from the sign-off run of ``bash .ci/run`` on a fresh clone of commit 7ef45e7 (its post logs), with the buffer tail of four copies, the reset of 16/0.5 and the reference's tail of three units. Every row holds at every point: converter_linearity (at most 2 %), ramp_capacitance (0.735 pF to 1.365 pF) and reset_residual (at most 0.5 %). On commit 2e72b14, with the tail of two copies and the reset of 8/0.5, the same run gave line errors of 0.330 % to 0.387 % and reset residuals of 0.299 % to 0.341 %. On commit d3f005b, with the reference's tail of one unit, it gave 0.325 % to 0.381 % and 0.191 % to 0.258 %.

.. list-table::
   :header-rows: 1

   * - corner, temperature
     - line error (%)
     - c_ramp_pf (pF)
     - f at 100 pA (Hz)
     - f at 10 nA (kHz)
     - swing at 1.8 V (mV)
     - reset residual (%)
   * - tt, -40 C
     - 0.336
     - 1.0145 to 1.0145
     - 262.3
     - 26.06
     - 379.4
     - 0.201
   * - tt, 27 C
     - 0.357
     - 1.0144 to 1.0145
     - 260.5
     - 25.87
     - 382.1
     - 0.234
   * - tt, 85 C
     - 0.365
     - 1.0144 to 1.0146
     - 259.5
     - 25.76
     - 383.7
     - 0.260
   * - ss, -40 C
     - 0.325
     - 1.1680 to 1.1683
     - 228.6
     - 22.72
     - 377.5
     - 0.208
   * - ss, 27 C
     - 0.344
     - 1.1680 to 1.1683
     - 227.0
     - 22.55
     - 380.3
     - 0.253
   * - ss, 85 C
     - 0.353
     - 1.1680 to 1.1683
     - 226.2
     - 22.46
     - 381.8
     - 0.271
   * - ff, -40 C
     - 0.354
     - 0.8741 to 0.8745
     - 303.4
     - 30.14
     - 381.4
     - 0.197
   * - ff, 27 C
     - 0.374
     - 0.8739 to 0.8743
     - 301.3
     - 29.92
     - 384.1
     - 0.223
   * - ff, 85 C
     - 0.381
     - 0.8737 to 0.8743
     - 300.0
     - 29.75
     - 386.1
     - 0.261

The frequencies spread with the kit's MiM corners, which move C_int by about 15 %. That is a gain, which the calibration at code 7 takes out, and not a linearity error. The line error grows a little with temperature, with the comparator's delay.

The timing of the first reset at 10 nA, where the dead time weighs most, from the same runs. The plan asks for t_dead of at most 0.5 us at every corner. The comparator's delay now runs from its own trip level, which on the nominal netlist sits 0.6 mV to 1.3 mV below V_lo, so it is about 0.1 us shorter than the delay from V_lo of commit d3f005b (0.23 us to 0.32 us then, t_dead 0.35 us to 0.48 us).

.. list-table::
   :header-rows: 1

   * - corner, temperature
     - trip level over V_lo (mV)
     - comparator delay (us)
     - held reset (us)
     - t_dead (us)
   * - tt, -40 C
     - -0.63
     - 0.161
     - 0.135
     - 0.296
   * - tt, 27 C
     - -0.77
     - 0.169
     - 0.142
     - 0.311
   * - tt, 85 C
     - -0.95
     - 0.174
     - 0.146
     - 0.320
   * - ss, -40 C
     - -0.64
     - 0.184
     - 0.150
     - 0.334
   * - ss, 27 C
     - -0.76
     - 0.189
     - 0.158
     - 0.346
   * - ss, 85 C
     - -0.86
     - 0.196
     - 0.161
     - 0.356
   * - ff, -40 C
     - -0.63
     - 0.142
     - 0.123
     - 0.265
   * - ff, 27 C
     - -0.82
     - 0.150
     - 0.130
     - 0.279
   * - ff, 85 C
     - -1.27
     - 0.156
     - 0.135
     - 0.290


The held reset is shortest at ff and -40 C and longest at ss and 85 C, with the bias block's current. The figures below were timed from V_lo. At the crossings of ss and ff with -40 and 85 C and 1.62 and 1.98 V (``signoff sim ... fe_linearity --at vdd=1.62,1.98`` on the sizes of commit 3fb59e5, with the ramp starting 10 mV above V_lo) the held reset ran from 0.093 us at ff, -40 C and 1.62 V to 0.187 us at ss, 85 C and 1.98 V, t_dead from 0.307 us to 0.478 us, and the line error from 0.29 % to 0.42 %. The start of 40 mV adds up to 0.02 us to the measured t_dead at 1.8 V, so at ss, 85 C and 1.98 V it now sits at about the plan's 0.5 us.

``make linearity-full`` runs the same bench at 17 currents. On commit 3fb59e5 it gave line errors from 0.377 % (ss, -40 C) to 0.447 % (ff, 85 C) at the nine points, a little above the five currents' 0.329 % to 0.388 %, because more points meet the curvature of the dead time. c_ramp_pf and the timing were the same as with five currents.

Mismatch samples
~~~~~~~~~~~~~~~~

On commit 2e72b14's sizes (a buffer tail of two copies and a reset of 8/0.5), ``signoff sim signoff/smidgen.toml fe_linearity --samples 40 --at temp=-40`` and the same for fe_reset ran at tt and -40 C. fe_linearity held on every sample: the line error ran from 0.055 % to 0.460 %, c_ramp_pf from 1.0118 pF to 1.0129 pF and the held reset from 0.106 us to 0.163 us. The frequency at 100 pA spread from 245.6 Hz to 281.2 Hz with the comparator's threshold and the reference's V_lo and V_hi, a gain that the calibration takes out. One sample's point at 316 pA was run again at a tenth of the step (see Benches) and then gave 0.278 %.

On those sizes fe_reset missed its own row on some samples. Of 40 samples, 5 left more than 0.5 % (0.60 %, 0.62 %, 0.62 %, 0.88 % and 1.05 %), each at 1.62 V, and one (sample 4) failed at 1.98 V because its comparator started tripped even 40 mV above V_lo. On the worst sample the comparator's threshold moved by 1.9 mV against V_lo and the reservoir by 1.2 mV against V_hi from 1.62 V to 1.8 V, while V_hi - V_lo stayed within 0.1 mV. 

On commit d3f005b, with the reset of 16/0.5 and the buffer tail of four copies, the own row reset_residual_samples ran in the sign-off run of ``bash .ci/run`` on a fresh clone of that commit. 39 of the 40 samples left at most 0.323 % (sample 31), and sample 4, whose comparator had started tripped, left 0.317 %. On sample 32 the operating point of one supply's transient failed (timestep too small), so that run gave no value and the row stayed listed in signoff/pending.

The failure came from the bench and not from the circuit. In the short first transient at 1.98 V, gmin stepping found a root of the kit's res_xhigh_po at thousands of volts (V_lo of 1861 V, V_hi of -2580 V, pr at 0 V), where the voltage coefficient of a segment's body turns its resistance negative. The bench took the ramp's start from that V_lo, and the operating point of the 560 us transient then failed. The same sample converges directly to V_lo = 0.7698 V and V_hi = 1.1998 V from the front end's own operating point, which fe_reset now uses as its nodeset. With it, ``signoff sim signoff/smidgen.toml fe_reset --samples 40 --at temp=-40`` needed no gmin stepping on any operating point and left at most 0.324 % (sample 4) on every sample, with 0.150 % on sample 32, on the amplifier's tail of one unit (a worktree of commit a99904c with the new nodeset). The nominal tt, ss and ff runs at -40, 27 and 85 C moved by at most 0.006 points, and a run at -40 C took about 10 s instead of 15 s. With the tail of three units and the nodesets fitted again, the own row reset_residual_samples is met in the sign-off run of ``bash .ci/run`` on a fresh clone of commit 7ef45e7: every one of the 40 samples gives a value, at most 0.345 % (sample 31), with 0.175 % on sample 32.

fe_linearity has not run on 40 samples since the buffer and the reset changed. One sample (27), run again alone on commit d3f005b's sizes, gave a line error of 0.351 %.

On commit 7ef45e7 (``signoff sim signoff/smidgen.toml fe_linearity fe_reset fe_static bias_startup --corner tt --samples 40 --at temp=-40,85 --schematic``, with the seeds of sign-off), every run on 40 samples at -40 and 85 C finished, and only two operating points of those runs needed gmin stepping:

- fe_linearity: line error 0.103 % to 0.511 % at -40 C and 0.283 % to 0.485 % at 85 C, c_ramp_pf 1.0138 pF to 1.0151 pF. The comparator's trip level spreads from -20.0 mV to +21.7 mV about V_lo, and the delay from it is 0.121 us to 0.250 us, so t_dead is 0.257 us to 0.408 us on every sample, where the delay from V_lo had read -1.8 us to 2.4 us.
- fe_reset: 0.114 % to 0.345 % at -40 C and 0.146 % to 0.498 % at 85 C (sample 31). The own row reset_residual_samples runs at -40 C only, and at 85 C the same sample sits 0.002 points inside the row's 0.5 %.
- fe_static: 2.150 uA to 2.569 uA at -40 C and 2.617 uA to 2.971 uA at 85 C with no input, the comparator released.
- bias_startup: started on every sample at both supply ends, settling within 0.074 ms of the 1 us ramp and 0.858 ms of the 1 ms ramp's start.

fe_startup and fe_static ran on 40 samples at tt and -40 C on commit d3f005b (``signoff sim signoff/smidgen.toml fe_startup fe_static --corner tt --samples 40 --at temp=-40 --schematic``). fe_static held on every sample, with the comparator released: 1.999 uA to 2.343 uA with no input and 2.120 uA to 2.514 uA with 1 pA. fe_startup parked every run with no input, but missed the startup row on 2 of the 40 samples: after the 1 us ramp at 10 nA, samples 9 and 13 began their steady pulses 2.10 and 2.06 periods after the supply reached 1.62 V (pulses_seen 0 there), against 1.60 periods on the nominal netlist at -40 C. It is the same settling of V_lo and the reservoir that sets the nominal 1.82 periods at 27 C, and the case is an open point below.

On commit 2e72b14's sizes, three larger comparators were run on the same 40 samples, with the rest of the converter unchanged:

.. list-table::
   :header-rows: 1

   * - comparator (input pair, load and second stage)
     - worst reset residual on 40 samples
     - nominal line error and t_dead
   * - 4/1 and 1/1, this note
     - 1.05 %, one sample not run
     - 0.33 % to 0.39 %, 0.35 us to 0.48 us (nine points)
   * - 4/2 and 1/2
     - 0.78 %, one sample not run
     - not run
   * - 8/2 and 2/2
     - 0.52 %, every sample run
     - 0.64 % to 0.68 %, 0.61 us to 0.77 us (nine points)
   * - 8/2 and 2/4
     - 0.40 %, every sample run
     - 1.01 % and 1.17 us at ss, 85 C and 1.98 V
   * - 8/2 and 2/4 with a tail of 400 nA
     - not run
     - 0.74 % to 0.79 %, 0.61 us to 0.78 us (nine points)

The larger pair lowers the threshold's spread, and the longer load raises the first stage's gain, so the supply moves the threshold less. Both slow the comparator, because its first stage then charges more gate capacitance, and a larger tail did not win the speed back. The note keeps the 4/1 pair, which meets the plan's t_dead of 0.5 us at every corner, until a faster first stage (a cascode on the load, or a preamplifier) can take the larger devices.

Power-up
--------

**What the design does.** At power-up the ramp starts discharged, so the comparator trips as soon as it has a tail current and the reset is held on. The ramp then rises with the reservoir, which the V_hi buffer charges from 0 V, and the reset opens one stretch after the ramp has passed V_lo. While V_lo's filter and the reservoir settle, V_lo rises through a ramp that barely moves, and fout pulses a few times faster than the input's rate. With an input the converter then pulses at its steady rate, each pulse for the same charge. With no input it comes to rest with the reset and the comparator released, wherever the last of those start-up resets left the ramp. A sensor with capacitance changes that in one way: the charge that the supply ramp leaves on iin's node drains through the mirror as a current that falls about as 1/t, and the converter may pulse once more about a millisecond later, for that charge (draining). Once the leakage step gives the ramp a deliberate offset current, the converter will pulse at an offset frequency with no input, and the statement changes with it.

**fe_startup.** One ngspice process per corner and temperature runs six transients: the supply ramps from 0 V to vdd in 1 us and in 1 ms, each with 0, 100 pA and 10 nA of photocurrent, from the operating point with the supply at 0 V, with no ``.ic`` and no nodeset. cal = 0 and test = 0, and the pins that the tester drives (itest, iref) rise with the supply. The sensor is a photodiode returned to VDD: its photocurrent from VDD into iin, its own junction from iin to VDD (a diode of 1e-16 A saturation current, which leaks about 0.1 fA at 27 C) and its 2 pF from iin to VDD. Without the junction the operating point with the supply at 0 V put iin at 500 V with 100 pA and at 49 kV with 10 nA, because nothing else takes the current before the mirror runs. The capacitance lifts iin with the supply, so iin no longer has to rise on the photocurrent after the 1 us ramp, and while the 1 ms ramp rises it carries C dVDD/dt = 3.6 nA into iin, which the front end converts like any other current. One 0 V source carries the photocurrent alone (the bench's input) and one all that the sensor puts into iin (its charge). A run with an input lasts the ramp and four of the longest periods that the corners give (1.2 pF over 0.38 V at its current), a run without one the ramp and 2 ms. The integration is Gear, as in bias_startup, with reltol 1e-5 and a largest step of a two-thousandth of the run.

**Device bypass.** On 40 samples at tt and 85 C, 9 runs did not finish: while the 1 ms ramp passed about 0.5 V, Newton failed at every step of 27 ps to 1.7 ns. The one device whose terminals reversed there was MD's upper device in the extractor, held at Vds = 0 within 6 uV while its stack is still off, where the finished runs pass through zero within 5 us. The same sample passed the same supply level at normal speed at another step limit, with the trapezoidal method or with reltol 1e-4, on the same waveforms, but each of these still stalled on 1 to 4 of 16 ramps moved by -1 % to +0.5 %. With device bypass (``bypass=1``) all 16 and every stalled sample finished, and the figures on the nominal netlist at tt, 85 C and on one sample moved by at most 0.003 periods. Both power-up benches therefore set it, and print 14 digits so that steps below 0.1 ns late in a run still give a rising time (design review, U1).

**fe_startup_mc.** The own row startup_samples runs the cases that decide the start on mismatch samples: the 1 us ramp with no input, the 1 us ramp at 10 nA, and the 1 ms ramp with no input. It is fe_startup with those three cases, written by ``make build`` from the same deck, on 40 samples at tt by -40 and 85 C.

**What counts.** ``smidgen.power_measure`` takes fout's edges at half of the supply at each moment. The period is the spacing of the last two rises. A converter that still pulses has ended its last pulse, and its run ends within 1.5 periods of the last rise. A last rise that has no fall within 1 us of the run's end is a reset cut off by the end (it lasts 0.1 us to 0.2 us) and is dropped. The steady pulses are those from which every spacing carries, within 10 %, the same charge from the sensor as the last spacing, found backward from the end. For a constant current that is the spacing within 10 % of the period. It also holds across the end of the 1 ms ramp, where the spacing moves with the sensor's C dVDD/dt, while the fast pulses of the start-up and the first long spacings while iin settles carry other charges and do not count. pulses_seen is the number of steady pulses that rise after the supply reaches 1.62 V and no later than two periods after, and the own rows ask for at least one in each run with an input.

With no input pulses_seen is 1 when the second half of the run after the supply has reached its end shows the converter at rest:

- parked: no rise of fout, the reset's gate at least 0.9 of the supply and the comparator's output below 0.1 of the supply throughout;
- draining: at most one rise of fout more than the sensor's charge over that half accounts for at 0.3 pC a pulse (the least charge of a pulse, 1.05 pF less 15 % over 0.37 V), the last pulse ended, and the reset and the comparator released at the run's end.

A sample's comparator offset of several mV can leave a parked ramp below V_lo with the comparator released, so the ramp's height over V_lo and its fall over the half are printed and judged by nothing. The bench's notes name the state of every run (parked, draining, pulsing, held with the reset's gate low, or neither), so a converter that pulses by itself with no input fails the row. The measurement fails a run whose supply does not ramp from below 10 mV to vdd within 5 % of its ramp time, whose photocurrent is not its own (no input is at most 5 fA, because the shunt of 1e-15 S on every node carries up to 2 fA through its source once iin sits near the supply), whose V_lo, V_hi, VSN or ramp leaves -5 V to 5 V, or, with an input, whose v(iin) ends outside VSN to VDD. Its unit cases are in ``tests/test_power_measure.py``: the hand case of steady pulses from 1.5 periods on, the window, the 10 % band of the charge (both ways and across a 26 % step of current) and the end of the run each just inside and just past their limits, the parked and draining limits both ways, a reset cut off by the run's end 0.9 us and 1.1 us after its rise, a held reset, no pulse, one pulse, a supply that ends at 1.62 V, and broken, garbled and missing files.

**Results.** fe_startup at tt, ss and ff by -40, 27 and 85 C, and at 85 C with the supply ramping to 1.98 V for startup_hot_supply, from the sign-off run of ``bash .ci/run`` on a fresh clone of commit 7ef45e7 (its post logs). "Steady from" is the start of the steady pulses in periods after the supply reached 1.62 V, and a negative figure means that they began during the 1 ms ramp. pulses_seen is given for the six runs in the bench's order (1 us ramp with 0, 100 pA and 10 nA, then the 1 ms ramp).

.. list-table::
   :header-rows: 1

   * - corner, temperature
     - steady from, 1 us ramp, 100 pA / 10 nA (periods)
     - steady from, 1 ms ramp, 100 pA / 10 nA (periods)
     - pulses_seen, six runs
     - no input, 1 us / 1 ms ramp
   * - tt, -40 C
     - 0.22 / 1.31
     - 0.13 / -3.80
     - 1 / 2 / 1 / 1 / 3 / 3
     - parked / parked
   * - tt, 27 C
     - 0.48 / 1.79
     - 0.26 / -3.95
     - 1 / 2 / 1 / 1 / 2 / 3
     - parked / draining
   * - tt, 85 C
     - 0.11 / 1.16
     - 0.12 / -3.87
     - 1 / 3 / 1 / 1 / 3 / 3
     - parked / draining
   * - ss, -40 C
     - 0.07 / 1.90
     - -0.02 / -2.41
     - 1 / 3 / 1 / 1 / 4 / 3
     - parked / parked
   * - ss, 27 C
     - 0.20 / 1.38
     - 0.47 / -3.33
     - 1 / 2 / 1 / 1 / 2 / 3
     - parked / parked
   * - ss, 85 C
     - 0.49 / 1.96
     - 0.07 / -3.40
     - 1 / 2 / 1 / 1 / 3 / 3
     - parked / parked
   * - ff, -40 C
     - 0.35 / 1.55
     - 0.40 / -4.57
     - 1 / 2 / 1 / 1 / 2 / 3
     - parked / draining
   * - ff, 27 C
     - 0.14 / 1.36
     - 0.31 / -4.79
     - 1 / 3 / 1 / 1 / 2 / 3
     - parked / parked
   * - ff, 85 C
     - 0.06 / 1.19
     - 0.46 / -4.22
     - 1 / 3 / 1 / 1 / 2 / 3
     - parked / parked
   * - tt, 85 C, 1.98 V
     - 0.28 / 1.62
     - 0.17 / -3.57
     - 1 / 2 / 1 / 1 / 3 / 3
     - parked / draining
   * - ss, 85 C, 1.98 V
     - 0.04 / 1.89
     - 0.17 / -2.81
     - 1 / 3 / 1 / 1 / 3 / 2
     - parked / parked
   * - ff, 85 C, 1.98 V
     - 0.09 / 1.33
     - 0.12 / -3.91
     - 1 / 3 / 1 / 1 / 3 / 3
     - parked / draining

The rows startup and startup_hot_supply hold at every point. The steady pulses begin latest after the 1 us ramp at 10 nA, 1.96 periods after 1.62 V at ss and 85 C, where V_hi comes up from below after the reference's start-up and V_lo's filter must follow within about two periods of 45 us. After the 1 ms ramp at 10 nA they begin during the ramp, 2.4 to 4.8 periods before 1.62 V. After the 1 us ramp at 100 pA the sensor's capacitance has lifted iin, so the ramp no longer waits for iin to rise on 100 pA (0.00 to 1.45 periods with no capacitance on commit d3f005b, 0.04 to 0.49 now). Every run with no input came to rest, five of the 24 draining.

**Mismatch samples.** fe_startup and fe_startup_mc ran on 40 samples at tt by -40 and 85 C on commit 7ef45e7 (``signoff sim signoff/smidgen.toml fe_startup --corner tt --samples 40 --at temp=-40,85 --schematic``, and the same for fe_startup_mc, with the seeds of sign-off), and every one of their 560 runs finished. Every run with an input saw at least one steady pulse, and every run with no input came to rest. fe_startup_mc gave exactly the figures of fe_startup's same cases, since it is the same deck.

.. list-table::
   :header-rows: 1

   * - case
     - steady from, -40 C, 40 samples (periods)
     - steady from, 85 C, 40 samples (periods)
   * - 1 us ramp, 100 pA
     - 0.02 to 0.59
     - 0.04 to 0.51
   * - 1 us ramp, 10 nA
     - 1.03 to 1.80
     - 1.01 to 1.85
   * - 1 ms ramp, 100 pA
     - -0.04 to 0.50
     - -0.01 to 0.40
   * - 1 ms ramp, 10 nA
     - -4.11 to -2.48
     - -4.54 to -2.60
   * - 1 us ramp, no input
     - parked 37, draining 3
     - parked 30, draining 10
   * - 1 ms ramp, no input
     - parked 37, draining 3
     - parked 27, draining 13

The 1 us ramp at 10 nA decides the row, with 1.85 periods at worst against two. Before the amplifier's tail of three units, sample 13 at -40 C took 2.21 periods there with the sensor's capacitance (2.06 without it on commit d3f005b), and on 40 other samples at 85 C (seed 7) the worst was 1.94. The converter pulses once more for the draining charge on more runs at 85 C (23 of 80) than at -40 C (6 of 80).

**A sensor returned to VSS.** ``make study-sensor-cap`` runs fe_startup_mc at tt and 27 C twice, with the sensor's 2 pF to VDD and to VSS (the target's recipe on commit 7ef45e7). Returned to VSS, iin started at 0.50 V after the 1 us ramp and rose at about 4 mV/us on the 10 nA, and the first pulse after the start-up resets came at 141.4 us, 3.64 periods of 38.6 us after the supply reached 1.62 V. By hand the photocurrent must first lift the 2 pF and Cc (0.46 pF) by 0.50 V, which takes 123 us or 3.2 periods, of which the sensor's own 2 pF are 2.6 periods of 0.386 pC. From VSS, with 0.8 V of iin, that is about 2 periods per pF. With the 2 pF to VDD the steady pulses began 1.79 periods after 1.62 V. The datasheet therefore states the start-up for a sensor returned to VDD and gives about 2 periods per pF for capacitance to VSS (fourth review, F8). The charge test calls the run to VSS steady from 0.29 periods, because the current that charges the sensor's own capacitance never reaches iin, and the converter counts what does.

Static current
--------------

**fe_static.** One ngspice process per corner and temperature runs two transients of 200 us with the converter idle: the ramp starts from ``.ic`` at V_hi with the comparator released, the bias block and the mirror from the nodeset of fe_linearity, and the sensor is the dark photodiode of fe_startup. The first run has no input, and its supply current, averaged over the second half of the run, is idd_ua for row 6. With no input the mirror's follower carries almost nothing, because iin settles where Ma takes the photodiode's femtoamperes and G sits near VSS, so the second run puts 1 pA into iin, the bottom of the input range, where the follower carries its tail, and prints idd_input_ua. In 200 us that current moves the ramp by 0.2 mV. An operating point of the whole loop would instead find the oscillator's balance, with the comparator half way and the chain in crowbar (design review, finding 6).

Every device whose source or drain is on VDD belongs to one of eight branches, and the bench writes each branch's current from its devices' drain currents. A unit case checks the bench's lists against the devices on VDD in the front end's netlist, so that none is left out or counted twice, and the measurement fails a run whose branches differ from the supply current by more than 1 %. It also fails a run in which the comparator trips, the reset's gate falls or the ramp meets V_lo within the averaged half, because the row asks for the idle converter. The branches are:

- extractor and start-up: the extractor's three unit sources, its start-up copy and injectors, and the reference's start copy
- shift generator: the reference's two copies into the replica diode and the follower
- followers: the mirror's follower and the bias block's outputs ibias and icas into the mirror
- reference: the three branch sources (a, b and the string) and the amplifier's load
- V_hi buffer: the ibuf output and the buffer's load
- comparator: the icomp output and the comparator's load and second stage
- delay chain: the idelay output, the chain's pfet bias and its starved pfet and second-stage pull-up
- logic: the NOR's pull-up and the fout inverter's pfet

**Results.** fe_static at tt, ss and ff by -40, 27 and 85 C, from the sign-off run of ``bash .ci/run`` on a fresh clone of commit 7ef45e7 (its post logs). The comparator's output is the second stage's (node trip), released near VSS.

.. list-table::
   :header-rows: 1

   * - corner, temperature
     - idd_ua, no input (uA)
     - idd_input_ua, 1 pA (uA)
     - comparator output, largest (mV)
   * - tt, -40 C
     - 2.301
     - 2.433
     - 0.00
   * - tt, 27 C
     - 2.448
     - 2.596
     - 0.00
   * - tt, 85 C
     - 2.745
     - 2.748
     - 0.16
   * - ss, -40 C
     - 1.988
     - 2.100
     - 0.00
   * - ss, 27 C
     - 2.137
     - 2.266
     - 0.00
   * - ss, 85 C
     - 2.411
     - 2.413
     - 0.02
   * - ff, -40 C
     - 2.682
     - 2.833
     - 0.00
   * - ff, 27 C
     - 2.825
     - 2.993
     - 0.06
   * - ff, 85 C
     - 3.154
     - 3.158
     - 1.04


Row 6 holds at every point: the supply current is at most 3.154 uA with no input and 3.158 uA with 1 pA, against 5 uA, a margin of 1.85 uA. The reference's tail of three units added 0.15 uA to 0.22 uA (2.936 uA at ff and 85 C on commit d3f005b).

**Budget.** Each branch at tt and 27 C and at ff and 85 C from the same run, against the plan's static current budget (plan, static current budget). The followers' branch is given with no input and with 1 pA.

.. list-table::
   :header-rows: 1

   * - part
     - plan, tt, 27 C (uA)
     - fe_static, tt, 27 C (uA)
     - plan, ff, 85 C (uA)
     - fe_static, ff, 85 C (uA)
   * - extractor and start-up
     - 0.4
     - 0.252
     - 0.5
     - 0.314
   * - shift generator
     - 0.2
     - 0.319
     - 0.25
     - 0.377
   * - mirror follower tail and mirror biases
     - 0.22
     - 0.071 (with 1 pA: 0.219)
     - 0.28
     - 0.270 (with 1 pA: 0.274)
   * - reference, two pnp branches, output and the amplifier's tail of three units
     - 1
     - 1.196
     - 1.15
     - 1.421
   * - V_hi buffer
     - 0.5
     - 0.254
     - 0.6
     - 0.320
   * - comparator
     - 0.5
     - 0.254
     - 0.6
     - 0.326
   * - current-starved delay chain (the dump-node driver is not built)
     - 0.2
     - 0.102
     - 0.25
     - 0.128
   * - logic leakage
     - 0
     - 1.9e-07
     - 0.05
     - 7.2e-06
   * - splitter gate bias and sensor replica input stage
     - 0.16
     - not built
     - 0.21
     - not built
   * - total
     - 3.18
     - 2.448 (with 1 pA: 2.596)
     - 3.89
     - 3.154 (with 1 pA: 3.158)

The built parts take 2.60 uA at tt and 27 C and 3.16 uA at ff and 85 C with 1 pA in iin. With the plan's figures for the two parts that are not built yet, the whole would be about 2.76 uA and 3.37 uA, which leaves 1.63 uA of row 6 at ff and 85 C. The reference takes the most, 1.20 uA at tt and 27 C, 0.27 uA over the plan's line at ff and 85 C because of the amplifier's tail of three units (design review, U5). The buffer and the comparator take half of the plan's figures, and the logic leaks 7.2 pA at ff and 85 C, because every logic device is at L of 0.5 um or more.

**Check by a second simulation.** ``make study-static`` takes one operating point of the front end's schematic at tt and 27 C with no input and the ramp held at V_hi by a source, so that the converter is parked without a transient, and sums the same eight branches. With the target's recipe run by hand on commit d3f005b's netlist, the branches summed to 2.272553 uA and the supply current was 2.27255 uA, the source holding the ramp carried 75 fA, and fe_static's average over its transient was 2.27255 uA at the same point, the same within 0.001 %.

Crossings of the ranges
-----------------------

The locked corners are tt, ss and ff at 1.8 V, and the rows run at -40, 27 and 85 C. ``make converter-crossings`` runs fe_linearity and fe_startup at the crossings that the ranges allow and that sign-off does not run: ss at -40 C with 1.62 V, ff at 85 C with 1.62 V and with 1.98 V, and the skewed corners sf and fs of ``signoff/crossings.toml`` (typical resistors and capacitors) at both temperature ends and both supply ends. fe_reset runs its own three supplies at ss and -40 C, ff and 85 C, and sf and fs at -40 and 85 C. The table is that run on commit d3f005b, as ``make -j 3 converter-crossings`` on six cores (``build/studies/converter_crossings``, on the schematic). fe_linearity runs all five currents, of which the issue asked for the 100 pA and 10 nA points.

.. list-table::
   :header-rows: 1

   * - corner, temperature, supply
     - line error (%)
     - c_ramp_pf (pF)
     - t_dead at 10 nA (us)
     - startup: latest start of the steady pulses (periods), least pulses_seen
     - reset residual at this corner and temperature (%)
   * - ss, -40 C, 1.62 V
     - 0.303
     - 1.1681 to 1.1684
     - 0.427
     - 1.23, 1
     - 0.202
   * - ff, 85 C, 1.62 V
     - 0.350
     - 0.8738 to 0.8744
     - 0.414
     - 1.54, 1
     - 0.247
   * - ff, 85 C, 1.98 V
     - 0.411
     - 0.8738 to 0.8743
     - 0.433
     - 2.09, 0
     - 0.247
   * - sf, -40 C, 1.62 V
     - 0.286
     - 1.0144 to 1.0144
     - 0.374
     - 1.71, 1
     - 0.264
   * - sf, -40 C, 1.98 V
     - 0.363
     - 1.0143 to 1.0144
     - 0.414
     - 1.70, 1
     - 0.264
   * - sf, 85 C, 1.62 V
     - 0.319
     - 1.0144 to 1.0145
     - 0.403
     - 1.73, 1
     - 0.223
   * - sf, 85 C, 1.98 V
     - 0.372
     - 1.0143 to 1.0144
     - 0.431
     - 2.36, 0
     - 0.223
   * - fs, -40 C, 1.62 V
     - 0.314
     - 1.0145 to 1.0146
     - 0.376
     - 0.80, 1
     - 0.194
   * - fs, -40 C, 1.98 V
     - 0.387
     - 1.0145 to 1.0146
     - 0.417
     - 1.21, 1
     - 0.194
   * - fs, 85 C, 1.62 V
     - 0.364
     - 1.0145 to 1.0146
     - 0.574
     - 1.81, 1
     - 0.277
   * - fs, 85 C, 1.98 V
     - 0.424
     - 1.0145 to 1.0146
     - 0.580
     - 2.07, 0
     - 0.277

Row 2, ramp_capacitance and reset_residual hold at every crossing: the line error at most 0.424 % (fs, 85 C, 1.98 V), c_ramp_pf at the kit's MiM corners and the reset residual at most 0.277 % (fs, 85 C). Every run with no input parked.

The startup row misses at three crossings, all at 85 C with the supply ramping to 1.98 V in 1 us: the steady pulses began 2.09 periods after 1.62 V at ff with 100 pA, 2.07 at fs with 100 pA and 2.36 at sf with 10 nA. After the reference's start-up kick V_hi stays near 1.95 V and V_lo, through its filter, near 0.88 V for tens of us, the converter's start-up resets charge the ramp from a reservoir that has followed V_hi up (to 1.41 V at ff), and with 100 pA the ramp also waits about 1.8 ms for iin to rise on the sensor's current from about 0.2 V. The case of 85 C and 1.98 V lies inside the locked corners, so the own row startup_hot_supply runs it in sign-off at tt, ss and ff, where it misses at tt and ff too (Power-up), and it is listed in signoff/pending as not met. Two attempts are recorded in the design review (S6): a kick of 0.5/16 brought every crossing within 1.83 periods, but left the operating points of 3 of 40 mismatch samples dead or failed; three tail copies in the reference's amplifier broke the bias block's operating points at ss and ff. Since then the sensor carries its 2 pF, steady pulses are judged by their charge, and the amplifier's tail is three units with every nodeset fitted again, which met startup_hot_supply at tt, ss and ff (Power-up; design review, U2 and U5). The crossings have not been run again on that design.

One run of the same target on earlier sizes changed the design: at sf and -40 C the reset residual was 2.06 % with the reset of 8/0.5, because the charge sharing did not finish within the held reset at 1.62 V (design review, S5). The reset is 16/0.5.

The plan's t_dead of at most 0.5 us is missed at fs and 85 C: 0.574 us at 1.62 V and 0.580 us at 1.98 V, where the comparator takes 0.447 us and 0.409 us at 10 nA. The line error there is 0.364 % and 0.424 %, inside the 0.5 % that the plan's t_dead was chosen for and far inside row 2. The comparator's first stage is where a faster design would start (Mismatch samples).

Design steps
------------

Each of these changed the circuit or a bench. The design review's section Converter holds them as findings.

- A pfet_01v8 load in the buffer left the reservoir at 1.09 V at ff, -40 C and 1.62 V, because the pfet's threshold is about 1.0 V there and the load's diode then sat below the pair's tail. The loads of the buffer and the comparator are pfet_01v8_lvt.
- A reset of pfet_01v8_lvt settled the charge sharing in about 3 ns, but with its gate at 1.62 V and its source at 1.25 V it leaked 18 pA into the ramp at ff and 85 C, so c_ramp_pf read 1.21 pF at 100 pA. A pfet_01v8 of 8/0.5 leaked about 10 fA there and settled the charge sharing within the shortest held reset at tt, ss and ff, but not at sf and -40 C (the next step).
- A chain of two starved inverters behind the comparator never passed the comparator's short trip (3 ns to 25 ns), so the reset was held for about 30 ns. The charge sharing did not finish, the ramp opened up to 34 mV below the reservoir at ss, -40 C and 1.62 V, and periods came out up to 8 % short. The chain became the stretcher with one starved edge per stage and the NOR gate.
- The reservoir followed VDD by 5.3 mV from 1.62 V to 1.98 V with a buffer pair of 4/1, because the drain of the input on V_hi sits a pfet's gate voltage below VDD. A pair of 8/8 gives 2.4 mV (a DC sweep of the converter alone at tt and 27 C). A self-cascoded load made no difference and was dropped.
- With the ramp 10 mV above V_lo the comparator's operating point can sit on either side of its hysteresis. Started tripped, the reset joined the ramp's ``.ic`` to the reservoir in the operating point, and the first periods at 10 nA were 15 % short while the buffer slewed the reservoir back. The benches start the comparator released by a nodeset.
- With a buffer tail of two ibuf copies the reservoir charged from 0 V too slowly at power-up, and at 10 nA after the 1 us ramp the steady pulses began up to 2.22 periods after the supply reached 1.62 V. The tail is four copies (design review, S3).
- The reset of 8/0.5 left 2.06 % of reset residual at sf and -40 C. The reset is 16/0.5, which also brought the residual at the locked corners from 0.36 % to 0.39 % down to 0.19 % to 0.26 % (design review, S5).
- At power-up the reference's amplifier, with a tail of one unit, brought pr back at about 25 mV/us, so V_hi stayed near 1.75 V to 1.95 V for about 20 us and the first pulses at 10 nA carried too much charge for up to 2.21 periods on samples at -40 C. The amplifier's tail is three units (bias note, Reference; design review, U5).

Open points
-----------

- The schematic writes no junction areas, so the leakage of the reset's drain, the mirror's output and the comparator's input onto the ramp at 85 C does not show here (plan, junctions on schematic).
- c_ramp_pf reads the current at the mirror's output devices by name. The extracted netlist renumbers them, so the bench takes the current from itest once test mode is built.
- The fault cap_halved is not caught, as the design review's finding 12 expects: halving C_int doubles the dead time's share of the period at 10 nA, and the line error rose only to 0.57 % to 0.67 % against 2 % (CI run on commit 3fb59e5). cap_halved_slope catches the same patch through ramp_capacitance.
- The least-squares fit on relative error lets the offset b follow the 100 pA point, so an error there shows mostly at the next current (a 1 % error at 100 pA gives 0.23 % at 316 pA in the unit cases).
- VSN takes a kick of 0.8 mV to 1.1 mV at each reset through the mirror's output and settles within about 3 us (fe_linearity at 10 nA, every corner and temperature). The shift generator's step row with the mirror and the splitter on VSN has not been run on the front end.
- fe_startup runs with cal = 0 only. Its runs with cal = 1 at codes 7 and 6, where iin starts at VSS on Cc alone (third review, R9), come with the calibration path.
- The start after the 1 us ramp at 10 nA has the least margin: the steady pulses begin up to 1.96 periods after the supply reaches 1.62 V on the nominal netlist (ss, 85 C) and up to 1.85 periods on the samples at tt, against two. It is set by V_hi approaching its level from below after the reference's start-up and by V_lo's filter. The samples run at tt only, so ss and ff with mismatch are not run.
- The power-up benches rely on device bypass to pass the nfet model's trap at MD's upper device (Device bypass). The trap itself is in the kit's model, and a bench without bypass stalls on about one run in ten at 85 C.
- With no input the converter rests wherever the start-up left the ramp, and the charge of the sensor's 2 pF drains as a current that falls about as 1/t, tens of pA 1 ms to 2 ms after the ramp. The runs end after 2 ms and do not show when that current falls below the mirror's own leakage.
- fe_startup_mc costs about 23 s a sample, 31 core-minutes for the 80 samples of startup_samples in the sign-off run, which puts the spec over the plan's budget for release 2 (CI budget).
- On 40 samples at 85 C the reset residual reached 0.498 % (sample 31) against the 0.5 % of reset_residual, whose sampled row runs at -40 C only (Mismatch samples).
- t_dead at 10 nA is 0.574 us and 0.580 us at fs and 85 C, past the plan's 0.5 us, while the line error there stays at 0.364 % and 0.424 % (Crossings of the ranges, on the sizes of commit d3f005b). The crossings have not been run again since the reference's tail changed.

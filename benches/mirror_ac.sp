mirror_ac: shifted-source mirror alone, small-signal Iout/Iin at 0, 50 fF and 2 pF on iin, 10 pA to 10 nA

.param vdd=1.8
.param vout=0.8                 $ output held at V_lo
.param icascode=20n             $ into the cascode bias diode
.param vsn=0.3                  $ shift of the mirror's sources

* SUPPLIES
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vsn VSN 0 {vsn}

* BIAS
Ibias 0 ibias 50n
Icascode 0 vcas {icascode}

* INPUT
Iin 0 iin DC 10n AC 1
Csensor iin 0 0

* OUTPUT
Vramp ramp 0 {vout}
Voutput_sense ramp iout 0

Xdut VDD VSS VSN iin iout ibias vcas shifted_mirror

* SWEEPS
* The nodeset of mirror_dc, above the solution of every corner, keeps each operating
* point away from the false solution far outside the rails.
.nodeset v(iin)=1.5 v(xdut.G)=0.9

* With wr_singlescale, wrdata writes the real part of the complex frequency scale.
* Every combination appends its rows to the two tables, so only the first writes the header.
.control
set wr_singlescale
set wr_vecnames

foreach current 10p 100p 1n 10n
  foreach capacitance 0 50f 2p
    alter @Iin[dc] = $current
    alter Csensor = $capacitance

    op
    let input = @Iin[dc]
    let sensor = @Csensor[capacitance]
    let input_node = v(iin)
    let shift = v(VSN)
    let supply = v(VDD)
    wrdata mirror_ac_op.txt input sensor input_node shift supply

    ac dec 20 1m 1g
    let input = @Iin[dc] * unitvec(length(frequency))
    let sensor = @Csensor[capacitance] * unitvec(length(frequency))
    let output = mag(i(voutput_sense))
    wrdata mirror_ac.txt input sensor output

    set appendwrite
    unset wr_vecnames
    destroy all
  end
end
.endc

.end

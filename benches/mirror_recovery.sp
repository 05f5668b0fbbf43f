mirror_recovery: shifted-source mirror alone, 1 pA held, then a step to 10 pA, 2 pF on iin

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
* The operating point at 1 pA is the held state. At 85 C the junction leakage of the
* input side exceeds 1 pA and holds iin near 0.05 V to 0.1 V, below VSN.
Iin 0 iin PWL(0 1p 1u 10p)
Csensor iin 0 2p

* OUTPUT
Vramp ramp 0 {vout}
Voutput_sense ramp iout 0

Xdut VDD VSS VSN iin iout ibias vcas shifted_mirror

* TRANSIENT
.nodeset v(iin)=1.5 v(xdut.G)=0.9

* Recovery takes up to about 250 ms at 85 C, and the last 80 ms of the run must show
* that the output stays settled. The current of a current source is saved only on request.
.control
set wr_singlescale
set wr_vecnames
save all @Iin[current]

tran 10u 400m 0 100u
let input = @Iin[current]
let output = i(voutput_sense)
let input_node = v(iin)
let shift = v(VSN)
let supply = v(VDD)
wrdata mirror_recovery.txt input output input_node shift supply
.endc

.end

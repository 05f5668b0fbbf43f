mirror_dc: shifted-source mirror alone, DC sweep of the input from 1 pA to 10 nA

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
* The swept source is a step count, so one .dc runs the input upward from 1 pA
* in quarter decades and each point starts from the one below it.
Vstep step 0 0
Bsensor 0 sensor I = 1e-12 * pow(10, v(step) / 4)
Vinput_sense sensor iin 0

* OUTPUT
Vramp ramp 0 {vout}
Voutput_sense ramp iout 0

Xdut VDD VSS VSN iin iout ibias vcas shifted_mirror

* SWEEPS
* Keep the nodeset above the 1 pA solution of every corner (0.5 V to 1.1 V on iin).
* Seeded from below, ngspice lost the continuation at some points, and its fallback
* then found the false solution (iin at 80 kV to 100 kV).
.nodeset v(iin)=1.5 v(xdut.G)=0.9

* The binding rows take a sweep from 10 pA of their own, because at 85 C the input
* side's junction leakage can exceed 1 pA and pull iin below VSN at the floor.
.control
set wr_singlescale
set wr_vecnames

dc Vstep 4 16 1
let input = i(vinput_sense)
let input_node = v(iin)
let output = i(voutput_sense)
let supply = v(VDD)
let shift = v(VSN)
let gate = v(xdut.G)
let cascode_bias = v(vcas)
wrdata mirror_dc.txt input input_node output supply shift gate cascode_bias

dc Vstep 0 16 1
let input = i(vinput_sense)
let input_node = v(iin)
let output = i(voutput_sense)
let supply = v(VDD)
let shift = v(VSN)
wrdata mirror_dc_floor.txt input input_node output supply shift
.endc

.end

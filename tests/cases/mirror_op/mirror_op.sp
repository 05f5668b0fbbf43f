mirror_op: shifted-source mirror at one input current, operating point

.param vdd=1.8
.param vout=0.8                 $ output held at V_lo
.param icascode=20n             $ into the cascode bias diode
.param input=10n

* SUPPLIES
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vsn VSN 0 0.3

* BIAS
Ibias 0 ibias 50n
Icascode 0 vcas {icascode}

* INPUT
Iinput 0 sensor {input}
Vinput_sense sensor iin 0

* OUTPUT
Vramp ramp 0 {vout}
Voutput_sense ramp iout 0

Xdut VDD VSS VSN iin iout ibias vcas shifted_mirror

* OPERATING POINT
.nodeset v(iin)=1.5 v(xdut.G)=0.9
.op

.control
run
let input = i(vinput_sense)
let input_node = v(iin)
let output = i(voutput_sense)
let supply = v(VDD)
let shift = v(VSN)
set wr_singlescale
set wr_vecnames
wrdata mirror_op.txt input input_node output supply shift
.endc

.end

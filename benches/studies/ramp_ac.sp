ramp_ac: small-signal capacitance of the front end's ramp node at 1.0 V, schematic only

* Run with the kit's models and the front end's netlist put in after the title line. The
* blocks are wired as in the front end, with the ramp brought out to a source that holds it
* at the middle of the slope's window and carries a 1 V AC signal.
.option gmin=1e-15 abstol=1e-16 num_threads=1 rshunt=1e15 itl1=300

* SUPPLIES AND SENSOR
Vdd VDD 0 1.8
Vss VSS 0 0
Isensor 0 iin 1n
Vramp ramp 0 dc 1.0 ac 1

Xmirror VDD VSS VSN iin ramp ibias icas shifted_mirror
Xbias VDD VSS VSN V_lo V_hi ibias icas icomp idelay ibuf bias
Xconverter VDD VSS ramp V_lo V_hi icomp idelay ibuf fout converter

* The bias block's nodeset of fe_linearity at 27 C
.nodeset v(xbias.pg)=1.24 v(ibias)=0.5 v(xbias.ng)=0.5 v(xbias.sg)=0.795 v(xbias.x)=0.068 v(xbias.y)=0.262
+ v(xbias.start)=1.8 v(xbias.ref_start)=0 v(xbias.tail)=0.293 v(xbias.load)=1.33 v(xbias.pr)=1.23
+ v(xbias.a)=0.687 v(xbias.b)=0.694 v(xbias.e2)=0.631 v(xbias.tap)=0.8 v(V_lo)=0.8 v(V_hi)=1.25 v(VSN)=0.25
+ v(xbias.shift_gate)=0.888 v(xbias.shift_r)=0.25 v(xbias.shift_drain)=0.624 v(iin)=1.1 v(xmirror.G)=0.5
+ v(xconverter.trip)=0 v(xconverter.stretch)=1.8 v(xconverter.delayed)=0 v(xconverter.rst)=1.8

.control
op
echo "ramp_ac: V_lo $&v(V_lo) V, reset gate $&v(xconverter.rst) V, comparator $&v(xconverter.trip) V"
ac dec 1 1e3 1e5
let capacitance = -imag(i(vramp)) / (2 * pi * frequency)
print frequency capacitance
.endc

.end

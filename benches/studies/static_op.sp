static_op: supply current of the front end by branch, from one operating point with the converter parked, schematic only

* Run with the kit's models and the front end's netlist put in after the title line (make
* study-static). The blocks are wired as in the front end, with no input and the ramp held at
* V_hi by a source, so that the converter rests as fe_static finds it without a transient.
* The branches are those of fe_static, and the source that holds the ramp should carry nothing.
.option gmin=1e-15 abstol=1e-16 num_threads=1 rshunt=1e15 itl1=300

* SUPPLIES, SENSOR AND PARKED RAMP
Vdd VDD 0 1.8
Vss VSS 0 0
Isensor VDD sensor 0
Vsensor sensor iin 0
Dsensor iin VDD sensor_junction
.model sensor_junction D(is=1e-16)
Vpark ramp 0 1.25

Xmirror VDD VSS VSN iin ramp ibias icas shifted_mirror
Xbias VDD VSS VSN V_lo V_hi ibias icas icomp idelay ibuf bias
Xconverter VDD VSS ramp V_lo V_hi icomp idelay ibuf fout converter

* The bias block's nodeset of fe_static at 27 C
.nodeset v(xbias.pg)=1.24 v(ibias)=0.5 v(xbias.ng)=0.5 v(xbias.sg)=0.795 v(xbias.x)=0.068 v(xbias.y)=0.262
+ v(xbias.start)=1.8 v(xbias.ref_start)=0 v(xbias.tail)=0.293 v(xbias.load)=1.33 v(xbias.pr)=1.23
+ v(xbias.a)=0.687 v(xbias.b)=0.694 v(xbias.e2)=0.631 v(xbias.tap)=0.8 v(V_lo)=0.8 v(V_hi)=1.25 v(VSN)=0.25
+ v(xbias.shift_gate)=0.888 v(xbias.shift_r)=0.25 v(xbias.shift_drain)=0.624 v(iin)=0.3 v(xmirror.G)=0.1
+ v(xconverter.trip)=0 v(xconverter.stretch)=1.8 v(xconverter.delayed)=0 v(xconverter.rst)=1.8 v(xconverter.res)=1.25

.control
op
let extractor = (@m.xbias.xmpa.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xbias.xmpb.msky130_fd_pr__pfet_01v8_lvt[id]
+ + @m.xbias.xmpc.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xbias.xms.msky130_fd_pr__pfet_01v8_lvt[id]
+ + @m.xbias.xmi.msky130_fd_pr__pfet_01v8[id] + @m.xbias.xmj.msky130_fd_pr__pfet_01v8[id]
+ + @m.xbias.xmrs.msky130_fd_pr__pfet_01v8_lvt[id])
let shift = (@m.xbias.xmpsr.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xbias.xmpsf.msky130_fd_pr__pfet_01v8_lvt[id])
let followers = @m.xmirror.xmf.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xbias.xmp_ibias.msky130_fd_pr__pfet_01v8_lvt[id]
+ + @m.xbias.xmp_icas.msky130_fd_pr__pfet_01v8_lvt[id]
let reference = (@m.xbias.xmpra.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xbias.xmprb.msky130_fd_pr__pfet_01v8_lvt[id]
+ + @m.xbias.xmpro.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xbias.xmla.msky130_fd_pr__pfet_01v8_lvt[id]
+ + @m.xbias.xmlb.msky130_fd_pr__pfet_01v8_lvt[id])
let buffer = (@m.xbias.xmp_ibuf.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xconverter.xmbd.msky130_fd_pr__pfet_01v8_lvt[id]
+ + @m.xconverter.xmbo.msky130_fd_pr__pfet_01v8_lvt[id])
let comparator_branch = (@m.xbias.xmp_icomp.msky130_fd_pr__pfet_01v8_lvt[id]
+ + @m.xconverter.xmld.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xconverter.xmlo.msky130_fd_pr__pfet_01v8_lvt[id]
+ + @m.xconverter.xmsp.msky130_fd_pr__pfet_01v8_lvt[id])
let delay = (@m.xbias.xmp_idelay.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xconverter.xmpb.msky130_fd_pr__pfet_01v8[id]
+ + @m.xconverter.xmcp.msky130_fd_pr__pfet_01v8[id] + @m.xconverter.xmsw_p1.msky130_fd_pr__pfet_01v8[id])
let logic = (@m.xconverter.xmdp_trip.msky130_fd_pr__pfet_01v8[id] + @m.xconverter.xmop.msky130_fd_pr__pfet_01v8[id])
let total = extractor + shift + followers + reference + buffer + comparator_branch + delay + logic
echo "static_op: V_lo $&v(V_lo) V, V_hi $&v(V_hi) V, comparator $&v(xconverter.trip) V, reset gate $&v(xconverter.rst) V"
echo "static_op: held ramp $&i(vpark) A, supply $&i(vdd) A"
print extractor shift followers reference buffer comparator_branch delay logic total
.endc

.end

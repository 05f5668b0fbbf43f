bias_startup: bias block alone, power-up from 0 V with supply ramps of 1 us and 1 ms

.param vdd=1.8
.param ramp=1u

* SUPPLIES
* The DC value serves the operating point at vdd, and the ramp serves the transients,
* which start from the supply at 0 V with no initial condition.
Vdd VDD 0 dc {vdd} pwl(0 0 {ramp} {vdd})
Vss VSS 0 0

Xdut VDD VSS VSN V_lo V_hi ibias icas icomp idelay ibuf bias

* LOADS
* The mirror's bias diodes, and fixed levels for the outputs that the converter will use.
Vextractor ibias ibias_load 0
XMn ibias_load ibias_load VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XMr icas icas VSN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8
Vcomparator icomp VSS 0.6
Vdelay idelay VSS 0.6
Vbuffer ibuf VSS 0.6

* The extractor and the reference each have a state with no current, and the extractor a
* second weak one, so the operating point starts from the running state. The transients
* start from 0 V and find their own way.
.nodeset v(xdut.pg)={vdd-0.56} v(xdut.ng)=0.5 v(xdut.sg)=0.8 v(xdut.start)={vdd}
+ v(xdut.pr)={vdd-0.6} v(xdut.a)=0.68 v(xdut.b)=0.68 v(xdut.ref_start)=0 v(V_hi)=1.25 v(VSN)=0.45

* With the trapezoidal method, and with Gear at the default reltol, some 1 us ramps dipped
* V_hi below VSS and then jumped to kV, where the resistor model's voltage coefficient makes
* its resistance negative. Gear integration at a tighter reltol keeps to the real solution.
.option method=gear

.control
set wr_singlescale
set wr_vecnames

* The start-up branch is the two pull-ups of the start nodes and the two devices they drive.
op
let extractor = i(vextractor)
let startup = @m.xdut.xms.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xmrs.msky130_fd_pr__pfet_01v8_lvt[id]
+ + @m.xdut.xmi.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xmk.msky130_fd_pr__nfet_01v8[id]
let v_lo = v(V_lo)
let v_hi = v(V_hi)
let supply = v(VDD)
wrdata bias_startup_op.txt extractor v_lo v_hi startup supply

save v(VDD) v(V_lo) v(V_hi) i(vextractor)
tran 1u 2.5m 0 1u
let extractor = i(vextractor)
let v_lo = v(V_lo)
let v_hi = v(V_hi)
let supply = v(VDD)
wrdata bias_startup_fast.txt supply extractor v_lo v_hi

alterparam ramp=1m
reset
tran 1u 2.5m 0 1u
let extractor = i(vextractor)
let v_lo = v(V_lo)
let v_hi = v(V_hi)
let supply = v(VDD)
wrdata bias_startup_slow.txt supply extractor v_lo v_hi
.endc

.end

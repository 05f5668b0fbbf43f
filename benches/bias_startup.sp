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
* second weak one, so the operating point starts from the running state, from the block's own
* operating point at tt, which follows the temperature (as in bias_dc). The transients start
* from 0 V and find their own way.
.param point=27
.nodeset v(xdut.pg)={vdd-0.56+0.00156*(point-27)} v(xdut.ng)={0.5-0.00081*(point-27)} v(xdut.sg)=0.793
+ v(xdut.x)={0.068+0.00021*(point-27)} v(xdut.y)={0.262+0.00077*(point-27)} v(xdut.start)={vdd}
+ v(xdut.ref_start)=0 v(xdut.tail)={0.314-0.00081*(point-27)} v(xdut.load)={vdd-0.594+0.00146*(point-27)}
+ v(xdut.pr)={vdd-0.571+0.0017*(point-27)} v(xdut.a)={0.69-0.0018*(point-27)}
+ v(xdut.b)={0.716-0.00174*(point-27)} v(xdut.e2)={0.633-0.00199*(point-27)} v(xdut.tap)=0.8
+ v(V_lo)=0.8 v(V_hi)=1.25 v(VSN)=0.257 v(xdut.shift_gate)={0.815-0.00086*(point-27)}
+ v(xdut.shift_r)=0.258 v(xdut.shift_drain)={0.619-0.00059*(point-27)}
.option itl1=300

* With the trapezoidal method, or with Gear at steps of up to 5 us, some ramps took one step
* to a solution of the resistor models at kV and stayed there. Gear integration with steps of
* at most 1 us kept to the real solution at most points, so a ramp is run again with first-order
* Gear at 0.5 us, and says so, when V_lo, V_hi, VSN or node a goes beyond 5 V either way or V_hi
* ends outside 1.0 V to 1.5 V. The second run is judged as it comes, so a block that does not
* start fails in both. First-order Gear at 1 us everywhere hung on some samples at 85 C. The
* kick pulls V_hi down to about -2.5 V for a moment on the 1 us ramp, through the gate
* capacitance of its branch device, which is real and stays inside that bound. One sample's
* ramp stopped on a timestep too small at Q1 until every node got a shunt of 1e-15 S, a
* femtoampere per volt against the block's tens of nA, as in bias_dc.
.option method=gear rshunt=1e15

.control
set wr_singlescale
set wr_vecnames

* The start-up branch is the two pull-ups of the start nodes and the three devices they drive.
alterparam point = $temp
reset
op
let extractor = i(vextractor)
let startup = @m.xdut.xms.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xmrs.msky130_fd_pr__pfet_01v8_lvt[id]
+ + @m.xdut.xmi.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xmj.msky130_fd_pr__pfet_01v8[id]
+ + @m.xdut.xmk.msky130_fd_pr__nfet_01v8[id]
let v_lo = v(V_lo)
let v_hi = v(V_hi)
let vsn = v(VSN)
let supply = v(VDD)
wrdata bias_startup_op.txt extractor v_lo v_hi vsn startup supply

save v(VDD) v(V_lo) v(V_hi) v(VSN) v(xdut.a) i(vextractor)
foreach file bias_startup_fast.txt bias_startup_slow.txt
  set ramp = fast
  strcmp other $file bias_startup_fast.txt
  if $other ne 0
    set ramp = slow
    alterparam ramp=1m
    reset
  end
  tran 1u 2.5m 0 1u
  let top = vecmax(v(V_lo))
  let bottom = vecmin(v(V_lo))
  let top_hi = vecmax(v(V_hi))
  let bottom_hi = vecmin(v(V_hi))
  let top_shift = vecmax(v(VSN))
  let bottom_shift = vecmin(v(VSN))
  let top_a = vecmax(v(xdut.a))
  let bottom_a = vecmin(v(xdut.a))
  let end_hi = v(V_hi)[length(v(V_hi)) - 1]
  if top > 5 | bottom < -5 | top_hi > 5 | bottom_hi < -5 | top_shift > 5 | bottom_shift < -5 | top_a > 5 | bottom_a < -5 | end_hi < 1.0 | end_hi > 1.5
    echo "note: the $ramp ramp went beyond 5 V or V_hi ended away from 1.25 V, so it is run again with first-order Gear at 0.5 us"
    echo "retried_$ramp = 1"
    option maxord=1
    tran 1u 2.5m 0 0.5u
    option maxord=2
  else
    echo "retried_$ramp = 0"
  end
  let extractor = i(vextractor)
  let v_lo = v(V_lo)
  let v_hi = v(V_hi)
  let vsn = v(VSN)
  let supply = v(VDD)
  wrdata $file supply extractor v_lo v_hi vsn
end
.endc

.end

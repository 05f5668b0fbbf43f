bias_dc: bias block alone, temperature stepped from -40 C to 85 C in 5 C steps with 0 and 20 nA of load on VSN

.param vdd=1.8

* SUPPLIES
Vdd VDD 0 {vdd}
Vss VSS 0 0

Xdut VDD VSS VSN V_lo V_hi ibias icas icomp idelay ibuf bias

* LOADS
* The mirror's bias diodes, so that the cascode bias returns its 20 nA into VSN as in the
* front end, and fixed levels for the outputs that the converter will use.
Vextractor ibias ibias_load 0
XMn ibias_load ibias_load VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XMr icas icas VSN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8
Vcomparator icomp VSS 0.6
Vdelay idelay VSS 0.6
Vbuffer ibuf VSS 0.6

* The mirror's and the splitter's currents, sourced into VSN, and a step of them for the
* transients. The step is 0 in DC.
.param load=0
Iload VSS load {load}
Istep VSS load pulse(0 20n 10u 10n 10n 1 2)
Vload load VSN 0

* The extractor and the reference each have a state with no current, and the extractor a second
* weak one. A .dc sweep of temperature stalled at single points on some corners and mismatch
* samples, and its gmin stepping then found solutions of the resistor models at kV. Each
* temperature therefore gets an operating point of its own, from a nodeset that is the block's
* own operating point at tt and follows the temperature. The values must be fitted again
* whenever the block changes, because values left from the one-copy tail sent ss to those
* solutions. A shunt of 1e-15 S on every node, a femtoampere per volt against the block's tens
* of nA, removed the singular matrices we saw at the resistors' inner nodes.
.param point=27
.nodeset v(xdut.pg)={vdd-0.56+0.00156*(point-27)} v(xdut.ng)={0.5-0.00081*(point-27)} v(xdut.sg)=0.793
+ v(xdut.x)={0.068+0.00021*(point-27)} v(xdut.y)={0.262+0.00077*(point-27)} v(xdut.start)={vdd}
+ v(xdut.ref_start)=0 v(xdut.tail)={0.314-0.00081*(point-27)} v(xdut.load)={vdd-0.594+0.00146*(point-27)}
+ v(xdut.pr)={vdd-0.571+0.0017*(point-27)} v(xdut.a)={0.69-0.0018*(point-27)}
+ v(xdut.b)={0.716-0.00174*(point-27)} v(xdut.e2)={0.633-0.00199*(point-27)} v(xdut.tap)=0.8
+ v(V_lo)=0.8 v(V_hi)=1.25 v(VSN)=0.257 v(xdut.shift_gate)={0.815-0.00086*(point-27)}
+ v(xdut.shift_r)=0.258 v(xdut.shift_drain)={0.619-0.00059*(point-27)}
.option itl1=300 reltol=1e-5 rshunt=1e15

.control
set wr_singlescale
foreach file bias_dc.txt bias_dc_load.txt
  set wr_vecnames
  unset appendwrite
  let next = -40
  while next <= 85
    alterparam point = $&next
    reset
    set temp = $&next
    op
    let temperature = next
    let v_lo = v(V_lo)
    let v_hi = v(V_hi)
    let vsn = v(VSN)
    let extractor = i(vextractor)
    let supply_current = -i(vdd)
    let supply = v(VDD)
    let load = i(vload)
    wrdata $file temperature v_lo v_hi vsn extractor supply_current supply load
    set appendwrite
    unset wr_vecnames
    let next = next + 5
  end
  alterparam load = 20n
end

* The shift generator's loop, 20 nA switched onto VSN at 10 us, judged by the swing of VSN
* from 40 us to 60 us. The trapezoidal method keeps a ringing loop ringing, where Gear would
* damp it. VSN runs through its mirror load above, so the step runs from no load.
alterparam load = 0
foreach next -40 27 85
  alterparam point = $next
  reset
  set temp = $next
  tran 10n 60u 0 20n
  meas tran step_top max v(VSN) from=40u to=60u
  meas tran step_bottom min v(VSN) from=40u to=60u
  let vsn_step_mv = 1000 * (step_top - step_bottom)
  print vsn_step_mv
end
.endc

.end

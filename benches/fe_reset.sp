fe_reset: front end on schematic, the swing that the reset leaves at supplies of 1.62 V, 1.8 V and 1.98 V

.param vdd=1.8
.param supply=1.8
.param iin=1n

* SUPPLIES
* The bench sets its own three supplies, so the corner's vdd is not used.
Vdd VDD 0 {supply}
Vss VSS 0 0

* NORMAL OPERATION
* cal = 0 and test = 0 with code 0. The tester holds itest at the ramp's mid level. Nothing is
* on iref until the calibration path is built, so a source holds it near VDD with no current.
Vcal cal 0 0
Vtest test 0 0
Vw2 w2 0 0
Vw1 w1 0 0
Vw0 w0 0 0
Vitest itest 0 1.0
Viref iref 0 {supply-0.2}

* SENSOR
Isensor 0 sensor {iin}
Vsensor sensor iin 0

Xdut VDD VSS iin iref w2 w1 w0 cal test itest fout frontend
Cout fout 0 50f

* OPERATING POINT
* The bias block has states with no current, so its operating point starts from the running
* state. The nodeset is the front end's own operating point at tt and 1 nA with the comparator
* released, and it follows temperature and the supply. The ramp starts 40 mV above this run's
* V_lo, so the first pulse comes soon and begins with a full reservoir. The comparator's
* threshold spreads by about 8 mV (sigma) over mismatch samples, and 6 of 40 samples at tt and
* -40 C started tripped from 10 mV. V_lo itself moves by several mV from sample to sample, so
* the start is set from V_lo at the start of a first, short transient.
* Keep every value within a few tens of mV of the operating point. From bias_dc's values and the
* hand values of iin and G, Newton often ran past itl1, and gmin stepping then found a root of
* the kit's res_xhigh_po at thousands of volts.
.param point=27
.nodeset v(xdut.xbias.pg)={supply-0.56+0.00156*(point-27)} v(xdut.ibias)={0.554-0.00066*(point-27)}
+ v(xdut.xbias.ng)={0.5-0.00081*(point-27)} v(xdut.xbias.sg)=0.793 v(xdut.xbias.x)={0.068+0.00021*(point-27)}
+ v(xdut.xbias.y)={0.262+0.00077*(point-27)} v(xdut.xbias.start)={supply} v(xdut.xbias.ref_start)=0
+ v(xdut.xbias.tail)={0.314-0.00081*(point-27)} v(xdut.xbias.load)={supply-0.594+0.00146*(point-27)}
+ v(xdut.xbias.pr)={supply-0.571+0.0017*(point-27)} v(xdut.xbias.a)={0.69-0.0018*(point-27)}
+ v(xdut.xbias.b)={0.716-0.00174*(point-27)} v(xdut.xbias.e2)={0.633-0.00199*(point-27)}
+ v(xdut.xbias.tap)=0.8 v(xdut.V_lo)=0.8 v(xdut.V_hi)=1.25
+ v(xdut.VSN)=0.257 v(xdut.xbias.shift_gate)={0.815-0.00086*(point-27)} v(xdut.xbias.shift_r)=0.258
+ v(xdut.xbias.shift_drain)={0.62-0.00058*(point-27)}
+ v(iin)={0.92-0.00248*(point-27)} v(xdut.xmirror.G)={0.62-0.00144*(point-27)}
+ v(xdut.xconverter.comp_tail)={0.388+0.0007*(point-27)} v(xdut.xconverter.comp_diode)={supply-0.429+0.00177*(point-27)}
+ v(xdut.xconverter.comp_out)={supply-0.038-0.00011*(point-27)} v(xdut.xconverter.trip)=0 v(xdut.xconverter.stretch)={supply}
+ v(xdut.xconverter.delayed)=0 v(xdut.xconverter.rst)={supply} v(xdut.xconverter.res)=1.25
+ v(xdut.xconverter.buffer_tail)={0.737+0.00054*(point-27)} v(xdut.xconverter.buffer_diode)={supply-0.573+0.00152*(point-27)}
.param ramp_start=0.84
.ic v(xdut.ramp)={ramp_start}

* The kit's res_xhigh_po needs a shunt of 1e-15 S on every node under signoff's HSPICE
* compatibility (as in bias_dc). A supply whose V_lo moves by more than 5 mV is run again at a
* tenth of the step, as in fe_linearity. The held reset is set by nodes that move on tens of nA, and
* with the default reltol the same reset came out up to a third longer or shorter from one
* pulse to the next, so the tolerance is tighter.
.option itl1=300 reltol=1e-5 rshunt=1e15

.control
set wr_singlescale
set wr_vecnames

* At 1 nA the second reset comes about 400 us after the first, which has restored the reservoir.
alterparam point = $temp
save v(xdut.ramp) v(fout) v(VDD) v(xdut.V_lo)
let index = 0
let retried = 0
foreach level 1.62 1.8 1.98
  alterparam supply = $level
  reset
  tran 1n 2n
  let start = v(xdut.V_lo)[0] + 0.04
  alterparam ramp_start = $&start
  reset
  tran 0.5u 560u 0 0.5u
  let spread = vecmax(v(xdut.V_lo)) - vecmin(v(xdut.V_lo))
  if spread > 5e-3
    echo "note: V_lo moved by $&spread V at $level V, so the supply is run again at a tenth of the step"
    let retried = retried + 1
    tran 50n 560u 0 50n
  end
  let ramp = v(xdut.ramp)
  let fout = v(fout)
  let supply = v(VDD)
  let v_lo = v(xdut.V_lo)
  set file = fe_reset_{$&index}.txt
  wrdata $file ramp fout supply v_lo
  let index = index + 1
end
echo "retried_supplies = $&retried"
.endc

.end

fe_linearity: front end on schematic, frequency against the sensor current, 100 pA to 10 nA, log-spaced

.param vdd=1.8
.param iin=1n

* SUPPLIES
Vdd VDD 0 {vdd}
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
Viref iref 0 {vdd-0.2}

* SENSOR
Isensor 0 sensor {iin}
Vsensor sensor iin 0

Xdut VDD VSS iin iref w2 w1 w0 cal test itest fout frontend
Cout fout 0 50f

* OPERATING POINT
* The bias block has states with no current, so its operating point starts from the running
* state. The nodeset is the front end's own operating point at tt and 1 nA with the comparator
* released, as in fe_reset, and iin and G also follow the sensor current by decade. The ramp
* starts 40 mV above this run's V_lo, so the first pulse comes soon and begins with a full
* reservoir. The comparator's threshold spreads by about 8 mV (sigma) over mismatch samples, and
* 6 of 40 samples at tt and -40 C started tripped from 10 mV. V_lo itself moves by several mV
* from sample to sample, so the start is set from V_lo at the start of a first, short transient.
.param point=27
.nodeset v(xdut.xbias.pg)={vdd-0.56+0.00156*(point-27)} v(xdut.ibias)={0.554-0.00066*(point-27)}
+ v(xdut.xbias.ng)={0.5-0.00081*(point-27)} v(xdut.xbias.sg)=0.793 v(xdut.xbias.x)={0.068+0.00021*(point-27)}
+ v(xdut.xbias.y)={0.262+0.00077*(point-27)} v(xdut.xbias.start)={vdd} v(xdut.xbias.ref_start)=0
+ v(xdut.xbias.tail)={0.314-0.00081*(point-27)} v(xdut.xbias.load)={vdd-0.594+0.00146*(point-27)}
+ v(xdut.xbias.pr)={vdd-0.571+0.0017*(point-27)} v(xdut.xbias.a)={0.69-0.0018*(point-27)}
+ v(xdut.xbias.b)={0.716-0.00174*(point-27)} v(xdut.xbias.e2)={0.633-0.00199*(point-27)}
+ v(xdut.xbias.tap)=0.8 v(xdut.V_lo)=0.8 v(xdut.V_hi)=1.25
+ v(xdut.VSN)=0.257 v(xdut.xbias.shift_gate)={0.815-0.00086*(point-27)} v(xdut.xbias.shift_r)=0.258
+ v(xdut.xbias.shift_drain)={0.62-0.00058*(point-27)}
+ v(iin)={0.92-0.00248*(point-27)+(0.086+0.00028*(point-27))*log10(iin/1e-9)}
+ v(xdut.xmirror.G)={0.62-0.00144*(point-27)+(0.085+0.00027*(point-27))*log10(iin/1e-9)}
+ v(xdut.xconverter.comp_tail)={0.388+0.0007*(point-27)} v(xdut.xconverter.comp_diode)={vdd-0.429+0.00177*(point-27)}
+ v(xdut.xconverter.comp_out)={vdd-0.038-0.00011*(point-27)} v(xdut.xconverter.trip)=0 v(xdut.xconverter.stretch)={vdd}
+ v(xdut.xconverter.delayed)=0 v(xdut.xconverter.rst)={vdd} v(xdut.xconverter.res)=1.25
+ v(xdut.xconverter.buffer_tail)={0.737+0.00054*(point-27)} v(xdut.xconverter.buffer_diode)={vdd-0.573+0.00152*(point-27)}
.param ramp_start=0.84
.ic v(xdut.ramp)={ramp_start}

* The kit's res_xhigh_po needs a shunt of 1e-15 S on every node under signoff's HSPICE
* compatibility (as in bias_dc). On one mismatch sample a transient took one step into another
* solution of the bias block (V_lo from 0.805 V to 1.15 V between two samples, with nothing
* moving in the converter), which a tenth of the step did not do. A point whose V_lo moves by
* more than 5 mV is therefore run again at a tenth of the step, and the bench prints how many were. The held reset is set by nodes that move on tens of nA, and
* with the default reltol the same reset came out up to a third longer or shorter from one
* pulse to the next, so the tolerance is tighter.
.option itl1=300 reltol=1e-5 rshunt=1e15

.control
set wr_singlescale
set wr_vecnames

* Five currents from 100 pA to 10 nA; make linearity-full sets 17. The first pulse starts the
* count, one period is counted at the lowest current and two at every other.
let points = 5
let index = 0
let retried = 0
alterparam point = $temp
reset
tran 1n 2n
let start = v(xdut.V_lo)[0] + 0.04
alterparam ramp_start = $&start
save v(xdut.ramp) v(fout) v(xdut.V_lo) v(xdut.VSN) v(iin) v(VDD) i(vsensor) v(xdut.xconverter.trip)
+ @m.xdut.xmirror.xmcb0.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmirror.xmcb1.msky130_fd_pr__nfet_01v8[id]
while index < points
  let current = 1e-10 * 100 ^ (index / (points - 1))
  let count = 2
  if index = 0
    let count = 1
  end
  let stop = 1.25e-12 * (0.04 + 0.4 * count) / current + 3e-6
  let step = stop / 2e3
  let fine = stop / 2e4

  * Shell variables, because a vector of this plot is not found once the transient has made a new one.
  set stop_text = "$&stop"
  set fine_text = "$&fine"
  set current_text = "$&current"
  alterparam iin = $&current
  reset
  tran $&step $&stop 0 $&step
  let spread = vecmax(v(xdut.V_lo)) - vecmin(v(xdut.V_lo))
  if spread > 5e-3
    echo "note: V_lo moved by $&spread V at $current_text A, so the point is run again at a tenth of the step"
    let retried = retried + 1
    tran $fine_text $stop_text 0 $fine_text
  end
  let time_s = time
  let ramp = v(xdut.ramp)
  let fout = v(fout)
  let v_lo = v(xdut.V_lo)
  let vsn = v(xdut.VSN)
  let input_node = v(iin)
  let supply = v(VDD)
  let input = i(vsensor)
  let output = @m.xdut.xmirror.xmcb0.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xmirror.xmcb1.msky130_fd_pr__nfet_01v8[id]
  let trip = v(xdut.xconverter.trip)
  set file = fe_linearity_{$&index}.txt
  wrdata $file ramp fout v_lo vsn input_node supply input output trip
  let index = index + 1
end
echo "retried_points = $&retried"
.endc

.end

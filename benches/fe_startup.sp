fe_startup: front end on schematic, power-up from 0 V with supply ramps of 1 us and 1 ms, iin of 0, 100 pA and 10 nA

.param vdd=1.8
.param ramp=1u
.param iin=0

* SUPPLIES
* Every source that the tester drives rises with the supply, so no pin is held above it.
Vdd VDD 0 pwl(0 0 {ramp} {vdd})
Vss VSS 0 0

* NORMAL OPERATION
* cal = 0 and test = 0 with code 0. The tester holds itest at the ramp's mid level. Nothing is
* on iref until the calibration path is built, so a source holds it near VDD with no current.
Vcal cal 0 0
Vtest test 0 0
Vw2 w2 0 0
Vw1 w1 0 0
Vw0 w0 0 0
Vitest itest 0 pwl(0 0 {ramp} 1.0)
Viref iref 0 pwl(0 0 {ramp} {vdd-0.2})

* SENSOR
* A photodiode returned to VDD: its current is sourced into iin whatever the supply, its own
* junction from iin to VDD conducts once iin rises above the supply, and its 2 pF couple iin to
* VDD. Without the junction the operating point at 0 V put iin at tens of kV, since nothing else
* takes the current before the mirror runs. The junction leaks about 0.1 fA at 27 C. Vphoto
* carries the photocurrent alone and Vsensor all that the sensor puts into iin, which includes
* C dVDD/dt while the supply ramps.
Isensor VDD photo {iin}
Vphoto photo sensor 0
Dsensor sensor VDD sensor_junction
Csensor sensor VDD 2p
Vsensor sensor iin 0
.model sensor_junction D(is=1e-16)

Xdut VDD VSS iin iref w2 w1 w0 cal test itest fout frontend
Cout fout 0 50f

* OPERATING POINT
* None is set: the transient starts from the operating point with the supply at 0 V, and every
* node finds its own way up. The kit's res_xhigh_po needs a shunt of 1e-15 S on every node
* under signoff's HSPICE compatibility (as in bias_dc). Gear integration as in bias_startup.
* Device bypass works around a trap of the kit's nfet model: while the 1 ms ramp passes about
* 0.5 V the upper device of MD sits at Vds = 0 with the stack off, and on about one run in ten
* at 85 C Newton then failed at every step of 27 ps to 2 ns for minutes.
.option itl1=300 reltol=1e-5 rshunt=1e15 method=gear bypass=1

.control
set wr_singlescale
set wr_vecnames
set numdgt=14

* CASES
* Each run is a supply ramp with a sensor current. A run with an input lasts the ramp and four of
* the longest periods that the corners give (1.2 pF over 0.38 V), so that it holds two periods from
* the first pulse after the window of two periods. A run without an input lasts the ramp and 2 ms,
* of which the second half shows whether the converter rests. The largest step is a
* two-thousandth of the run, as in fe_linearity.
compose ramps values 1e-6 1e-6 1e-6 1e-3 1e-3 1e-3
compose currents values 0 100e-12 10e-9 0 100e-12 10e-9
set prefix = fe_startup

save v(xdut.ramp) v(fout) v(VDD) v(xdut.V_lo) v(xdut.V_hi) v(xdut.VSN) v(xdut.xconverter.rst)
+ v(xdut.xconverter.trip) v(iin) i(vphoto) i(vsensor)
let index = 0
while index < length(ramps)
  let rise = ramps[index]
  let amps = currents[index]
  alterparam ramp = $&rise
  alterparam iin = $&amps
  reset
  let stop = rise + 2e-3
  if amps > 0
    let stop = rise + 4 * 1.2e-12 * 0.38 / amps
  end
  let step = stop / 2e3
  tran $&step $&stop 0 $&step
  let ramp = v(xdut.ramp)
  let fout = v(fout)
  let supply = v(VDD)
  let v_lo = v(xdut.V_lo)
  let v_hi = v(xdut.V_hi)
  let vsn = v(xdut.VSN)
  let rst = v(xdut.xconverter.rst)
  let trip = v(xdut.xconverter.trip)
  let input_node = v(iin)
  let input = i(vphoto)
  let sensor = i(vsensor)
  set file = {$prefix}_{$&index}.txt
  wrdata $file ramp fout supply v_lo v_hi vsn rst trip input_node input sensor
  let index = index + 1
end
.endc

.end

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
* A photodiode returned to VDD: its current is sourced into iin whatever the supply, and its
* own junction from iin to VDD conducts once iin rises above the supply. Without that junction
* the operating point at 0 V put iin at tens of kV, since nothing else takes the current before
* the mirror runs. The junction leaks about 0.1 fA at 27 C.
Isensor VDD sensor {iin}
Vsensor sensor iin 0
Dsensor iin VDD sensor_junction
.model sensor_junction D(is=1e-16)

Xdut VDD VSS iin iref w2 w1 w0 cal test itest fout frontend
Cout fout 0 50f

* OPERATING POINT
* None is set: the transient starts from the operating point with the supply at 0 V, and every
* node finds its own way up. The kit's res_xhigh_po needs a shunt of 1e-15 S on every node
* under signoff's HSPICE compatibility (as in bias_dc). Gear integration as in bias_startup.
.option itl1=300 reltol=1e-5 rshunt=1e15 method=gear

.control
set wr_singlescale
set wr_vecnames

* Six runs: the 1 us ramp and then the 1 ms ramp, each at 0, 100 pA and 10 nA. A run with an
* input lasts the ramp and four of the longest periods that the corners give (1.2 pF over 0.38 V),
* so that it holds two periods from the first pulse after the window of two periods. A run
* without an input lasts the ramp and 2 ms, of which the second half shows whether the
* converter is parked. The largest step is a two-thousandth of the run, as in fe_linearity.
save v(xdut.ramp) v(fout) v(VDD) v(xdut.V_lo) v(xdut.V_hi) v(xdut.VSN) v(xdut.xconverter.rst) v(iin) i(vsensor)
let index = 0
foreach length 1u 1m
  foreach current 0 100p 10n
    alterparam ramp = $length
    alterparam iin = $current
    reset
    let rise = $length
    let amps = $current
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
    let input_node = v(iin)
    let input = i(vsensor)
    set file = fe_startup_{$&index}.txt
    wrdata $file ramp fout supply v_lo v_hi vsn rst input_node input
    let index = index + 1
  end
end
.endc

.end

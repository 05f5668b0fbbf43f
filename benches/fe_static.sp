fe_static: front end on schematic, supply current with no input and the converter idle, by branch

.param vdd=1.8
.param iin=0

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
* The photodiode of fe_startup. Dark, iin finds its own level, and the mirror's follower and its
* tail carry almost nothing. A second run at 1 pA, the bottom of the input range, shows the
* follower with its tail; in 200 us that current moves the ramp by 0.2 mV.
Isensor VDD sensor {iin}
Vsensor sensor iin 0
Dsensor iin VDD sensor_junction
.model sensor_junction D(is=1e-16)

Xdut VDD VSS iin iref w2 w1 w0 cal test itest fout frontend
Cout fout 0 50f

* OPERATING POINT
* The bias block starts from the running state, as in fe_linearity. The ramp starts at V_hi
* with the comparator released and the reset open, the converter's idle state with no input.
* An operating point of the whole loop would instead find the oscillator's balance, with the
* comparator half way and the chain in crowbar (design review, finding 6). The nodeset is the
* front end's own operating point at tt in that state. iin and G take the values of the run's
* own input, because in the dark they rest where leakage puts them (near VSS up to 27 C).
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
+ v(iin)={iin > 0 ? 0.667-0.00325*(point-27) : max(0.001, 0.054+0.0058*(point-27))}
+ v(xdut.xmirror.G)={iin > 0 ? 0.371-0.0022*(point-27) : max(0, 0.0026*(point-27))}
+ v(xdut.xconverter.comp_tail)={0.729+0.00065*(point-27)} v(xdut.xconverter.comp_diode)={vdd-0.455+0.00169*(point-27)}
+ v(xdut.xconverter.comp_out)={vdd} v(xdut.xconverter.trip)=0 v(xdut.xconverter.stretch)={vdd}
+ v(xdut.xconverter.delayed)=0 v(xdut.xconverter.rst)={vdd} v(xdut.xconverter.res)=1.25
+ v(xdut.xconverter.buffer_tail)={0.737+0.00054*(point-27)} v(xdut.xconverter.buffer_diode)={vdd-0.573+0.00152*(point-27)}
.ic v(xdut.ramp)=1.25
.option itl1=300 reltol=1e-5 rshunt=1e15

.control
set wr_singlescale
set wr_vecnames

* BRANCHES
* Every device whose source or drain is on VDD belongs to one branch, and the branch's current
* is what its devices draw from VDD: their drain currents as ngspice gives them, positive from
* VDD for a pfet whose source is on VDD and for the follower, whose drain is on VDD. A pfet
* with only its body on VDD draws junction leakage alone and is left out. tests/test_power_measure.py
* checks these lists against the netlist's devices on VDD, and the post script checks that
* the branches add up to the supply current.
alterparam point = $temp
save v(VDD) i(vdd) i(vsensor) v(xdut.ramp) v(xdut.V_lo) v(xdut.xconverter.trip) v(xdut.xconverter.comp_out) v(xdut.xconverter.rst)
+ @m.xdut.xbias.xmpa.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xbias.xmpb.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xbias.xmpc.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xbias.xms.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xbias.xmi.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xmj.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xbias.xmrs.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xbias.xmpsr.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xbias.xmpsf.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xbias.xmp_ibias.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xbias.xmp_icas.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xmirror.xmf.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xbias.xmpra.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xbias.xmprb.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xbias.xmpro.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xbias.xmla.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xbias.xmlb.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xbias.xmp_ibuf.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xconverter.xmbd.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xconverter.xmbo.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xbias.xmp_icomp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xconverter.xmld.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xconverter.xmlo.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xconverter.xmsp.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xbias.xmp_idelay.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xconverter.xmpb.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xconverter.xmcp.msky130_fd_pr__pfet_01v8[id] @m.xdut.xconverter.xmsw_p1.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xconverter.xmdp_trip.msky130_fd_pr__pfet_01v8[id] @m.xdut.xconverter.xmop.msky130_fd_pr__pfet_01v8[id]

* 200 us with the converter idle, of which the post script averages the second half.
let index = 0
foreach current 0 1p
  alterparam iin = $current
  reset
  tran 0.5u 200u 0 0.5u
  let supply = v(VDD)
  let idd = -i(vdd)
  let ramp = v(xdut.ramp)
  let v_lo = v(xdut.V_lo)
  let comparator = v(xdut.xconverter.comp_out)
  let trip = v(xdut.xconverter.trip)
  let rst = v(xdut.xconverter.rst)
  let extractor = (@m.xdut.xbias.xmpa.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xbias.xmpb.msky130_fd_pr__pfet_01v8_lvt[id]
+ + @m.xdut.xbias.xmpc.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xbias.xms.msky130_fd_pr__pfet_01v8_lvt[id]
+ + @m.xdut.xbias.xmi.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xbias.xmj.msky130_fd_pr__pfet_01v8[id]
+ + @m.xdut.xbias.xmrs.msky130_fd_pr__pfet_01v8_lvt[id])
  let shift = (@m.xdut.xbias.xmpsr.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xbias.xmpsf.msky130_fd_pr__pfet_01v8_lvt[id])
  let followers = @m.xdut.xmirror.xmf.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xbias.xmp_ibias.msky130_fd_pr__pfet_01v8_lvt[id]
+ + @m.xdut.xbias.xmp_icas.msky130_fd_pr__pfet_01v8_lvt[id]
  let reference = (@m.xdut.xbias.xmpra.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xbias.xmprb.msky130_fd_pr__pfet_01v8_lvt[id]
+ + @m.xdut.xbias.xmpro.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xbias.xmla.msky130_fd_pr__pfet_01v8_lvt[id]
+ + @m.xdut.xbias.xmlb.msky130_fd_pr__pfet_01v8_lvt[id])
  let buffer = (@m.xdut.xbias.xmp_ibuf.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xconverter.xmbd.msky130_fd_pr__pfet_01v8_lvt[id]
+ + @m.xdut.xconverter.xmbo.msky130_fd_pr__pfet_01v8_lvt[id])
  let comparator_branch = (@m.xdut.xbias.xmp_icomp.msky130_fd_pr__pfet_01v8_lvt[id]
+ + @m.xdut.xconverter.xmld.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xconverter.xmlo.msky130_fd_pr__pfet_01v8_lvt[id]
+ + @m.xdut.xconverter.xmsp.msky130_fd_pr__pfet_01v8_lvt[id])
  let delay = (@m.xdut.xbias.xmp_idelay.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xconverter.xmpb.msky130_fd_pr__pfet_01v8[id]
+ + @m.xdut.xconverter.xmcp.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xconverter.xmsw_p1.msky130_fd_pr__pfet_01v8[id])
  let logic = (@m.xdut.xconverter.xmdp_trip.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xconverter.xmop.msky130_fd_pr__pfet_01v8[id])
  let input = i(vsensor)
  set file = fe_static_{$&index}.txt
  wrdata $file supply idd input ramp v_lo comparator trip rst extractor shift followers reference buffer comparator_branch
+ delay logic
  let index = index + 1
end
.endc

.end

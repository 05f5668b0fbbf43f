mirror_poles: shifted-source mirror at 10 nA with no sensor capacitance, small-signal parameters and Iout/Iin

.param vdd=1.8
.param vout=0.8                 $ output held at V_lo
.param icascode=20n             $ into the cascode bias diode

* SUPPLIES
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vsn VSN 0 0.3

* BIAS
Ibias 0 ibias 50n
Icascode 0 vcas {icascode}

* INPUT
Iin 0 iin DC 10n AC 1

* OUTPUT
Vramp ramp 0 {vout}
Voutput_sense ramp iout 0

Xdut VDD VSS VSN iin iout ibias vcas shifted_mirror

.nodeset v(iin)=1.5 v(xdut.G)=0.9

* BSIM4 gives cgs, cgd and cgb as dQg/dV of the other terminal, so they are negative,
* and cgg, cgs, cgd, cgb leave out the overlaps cgso, cgdo and cgbo.
.control
op
echo device parameter value > mirror_poles_op.txt
foreach device ma0 ma1 mb0 mb1 mca0 mca1 mt0 mt1 mt2
  foreach parameter gm gmbs cdg cgg cgs cgd cgb cgso cgdo cgbo capbd capbs
    let value = @m.xdut.x{$device}.msky130_fd_pr__nfet_01v8[{$parameter}]
    echo $device $parameter $&value >> mirror_poles_op.txt
  end
end
foreach parameter gm gmbs cdg cgg cgs cgd cgb cgso cgdo cgbo capbd capbs
  let value = @m.xdut.xmf.msky130_fd_pr__nfet_01v8_lvt[{$parameter}]
  echo mf $parameter $&value >> mirror_poles_op.txt
end
let value = @c.xdut.xcc.c1[capacitance]
echo cc capacitance $&value >> mirror_poles_op.txt
foreach node iin xdut.G VSN VDD
  let value = v({$node})
  echo $node voltage $&value >> mirror_poles_op.txt
end

ac dec 20 1 1g
let output = mag(i(voutput_sense))
set wr_singlescale
set wr_vecnames
wrdata mirror_poles_ac.txt output
.endc

.end

mirror_stability: small-signal Iout/Iin of the mirror with 2 pF of sensor capacitance on iin

* Run with make study-stability, which supplies the models, the corner and the cell.
.option gmin=1e-15 abstol=1e-16 num_threads=1

* SUPPLIES AND BIAS
Vdd VDD 0 1.8
Vss VSS 0 0
Vsn VSN 0 0.3
Ibias 0 ibias 50n
Icascode 0 vcas 20n

* SENSOR
.param input=10n
Iinput 0 iin DC {input} AC 1
Csensor iin 0 2p

Vramp iout 0 0.8
Xdut VDD VSS VSN iin iout ibias vcas shifted_mirror

.nodeset v(iin)=1.5 v(xdut.G)=0.9
.ac dec 20 1 100meg

* A peak above the low-frequency gain would show the follower's pole near the loop's.
.control
foreach level 10n 100p
  alterparam input = $level
  reset
  run
  let response = mag(-i(vramp))
  meas ac peak max response
  meas ac low find response at=1
  meas ac corner when response=0.7071
  echo "input $level: peak/low = $&peak / $&low, corner $&corner Hz"
end
.endc

.end

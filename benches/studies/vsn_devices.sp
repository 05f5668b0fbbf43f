vsn_devices: Vgs of Ma at 1 pA, 10 pA and 10 nA, and the drain voltage that the follower's tail needs, schematic only

* Run with the kit's models put in after the title line. The devices carry no junction
* areas, so the drain current of Ma's side is its channel current alone.
.option gmin=1e-15 abstol=1e-16 num_threads=1

* SUPPLIES AND BIAS
Vsn VSN 0 0.3
Icascode 0 vcas 20n
Ibias 0 ibias 50n

* INPUT SIDE OF THE MIRROR
* The gate is swept against VSN, and iin is held above VSN by a typical 10 pA level.
Vgate G VSN 0
Vdrain iin VSN 0.4
XMa0 da0 G VSN 0 sky130_fd_pr__nfet_01v8 w=6 l=8
XMa1 da1 G VSN 0 sky130_fd_pr__nfet_01v8 w=6 l=8
XMca0 iin vcas da0 0 sky130_fd_pr__nfet_01v8 w=6 l=2
XMca1 iin vcas da1 0 sky130_fd_pr__nfet_01v8 w=6 l=2
XMr vcas vcas VSN 0 sky130_fd_pr__nfet_01v8 w=0.5 l=8

* FOLLOWER TAIL
Vtail tail 0 0.5
XMn ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4
XMt0 tail ibias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4
XMt1 tail ibias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4
XMt2 tail ibias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4

* The tail's current rises by about 10 % per volt in saturation, so its knee is taken
* against the line through its currents at 0.3 V and 0.5 V.
.control
foreach temperature -40 27 85
  option temp = $temperature

  foreach shift 0.1 0.2 0.3 0.4
    alter Vsn dc = $shift
    dc Vgate -0.4 0.7 0.0005
    let channel = -i(vdrain)
    meas dc gate_1p find v(G) when channel=1e-12
    meas dc gate_10p find v(G) when channel=1e-11
    meas dc gate_10n find v(G) when channel=1e-8
    meas dc drain_1p find v(da0) when channel=1e-12
    let vgs_1p = gate_1p - $shift
    let vgs_10p = gate_10p - $shift
    let vgs_10n = gate_10n - $shift
    let vds_1p = drain_1p - $shift
    echo "temp $temperature vsn $shift: vgs at 1 pA $&vgs_1p V, at 10 pA $&vgs_10p V, at 10 nA $&vgs_10n V, vds at 1 pA $&vds_1p V"
    destroy all
  end

  dc Vtail 0 0.6 0.0005
  let tail_current = -i(vtail)
  meas dc tail_low find tail_current at=0.3
  meas dc tail_high find tail_current at=0.5
  let saturated = tail_high + (tail_high - tail_low) / 0.2 * (v(tail) - 0.5)
  let tail_fraction = tail_current / saturated
  meas dc knee find v(tail) when tail_fraction=0.95
  echo "temp $temperature tail: $&tail_high A at 0.5 V, 95 % of its saturated line at $&knee V"
  destroy all
end
.endc

.end

cascode_one_side: the mirror with a cascode on Mb only, output held at V_lo

* Run with make study-cascode, which supplies the models at tt and 27 C.
.option gmin=1e-15 abstol=1e-16 num_threads=1

* SUPPLIES AND BIAS
Vdd VDD 0 1.8
Vsn VSN 0 0.3
Ibias 0 ibias 50n
Icascode 0 vcas 20n

* INPUT, QUARTER DECADES FROM 1 PA
Vstep step 0 0
Bsensor 0 iin I = 1e-12 * pow(10, v(step) / 4)

* OUTPUT AT V_LO
Vramp iout 0 0.8

* MIRROR WITH ONE CASCODE
XMa iin G VSN 0 sky130_fd_pr__nfet_01v8 w=4 l=8
XMb db G VSN 0 sky130_fd_pr__nfet_01v8 w=4 l=8
XMcb iout vcas db 0 sky130_fd_pr__nfet_01v8 w=4 l=2
XMf VDD iin G G sky130_fd_pr__nfet_01v8_lvt w=40 l=1
XMt G ibias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4
XMn ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4
XMr vcas vcas VSN 0 sky130_fd_pr__nfet_01v8 w=0.5 l=8

.nodeset v(iin)=1.5 v(G)=0.9
.dc Vstep 0 16 1

.control
run
let input = 1e-12 * exp(ln(10) * v(step) / 4)
let ratio = -i(Vramp) / input
meas dc ratio_100p find ratio at=8
meas dc ratio_10n find ratio at=16
let drift_pct = 100 * (ratio_100p - ratio_10n) / ratio_10n
print ratio_100p ratio_10n drift_pct v(iin)[16] v(db)[16]
.endc

.end

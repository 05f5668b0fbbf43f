follower_headroom: VDD minus v(iin) at 10 nA and 1.62 V, schematic only

* Run with make study-follower, which supplies the models at ss and -40 C and puts
* each follower in place of the FOLLOWER line.
.option gmin=1e-15 abstol=1e-16 num_threads=1

* SUPPLIES, BIAS AND INPUT
Vdd VDD 0 1.62
Vsn VSN 0 0.3
Ibias 0 ibias 50n
Icascode 0 vcas 20n
Iinput 0 iin 10n
Vramp iout 0 0.8

* MIRROR
XMa da G VSN 0 sky130_fd_pr__nfet_01v8 w=4 l=8
XMca iin vcas da 0 sky130_fd_pr__nfet_01v8 w=4 l=2
XMb db G VSN 0 sky130_fd_pr__nfet_01v8 w=4 l=8
XMcb iout vcas db 0 sky130_fd_pr__nfet_01v8 w=4 l=2
XMt G ibias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4
XMn ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4
XMr vcas vcas VSN 0 sky130_fd_pr__nfet_01v8 w=0.5 l=8
FOLLOWER

.nodeset v(iin)=1.5 v(G)=0.9
.control
op
let headroom = v(VDD) - v(iin)
print headroom
.endc

.end

gilbert_mixer IF common-mode loop gain, voltage injection at the gate of MA1

.include @HEADER@
.include @NETLIST@

* LO frozen at 0 V on both pins, so the quad sits balanced on VBLO
Xdut vdd 0 rfp rfn 0 0 ifp ifn gilbert_mixer
Vvdd vdd 0 @VDD@
Rrfp rfp 0 @RHALF@
Rrfn rfn 0 @RHALF@
Rload ifp ifn @RLOAD@

.ac dec 40 10 1g

.control
set num_threads=1
run
let loop = -v(xdut.@RETURN@)/v(xdut.@GATE@)
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata @DATA@ loop_re loop_im
.endc

.end

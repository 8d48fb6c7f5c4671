gilbert_mixer IF common-mode loop gain, voltage injection at the gate of MA1

.include @HEADER@
.include @NETLIST@

* LO frozen at 0 V on both pins, so the quad sits balanced on VBLO
Xdut vdd 0 rf 0 0 ifp ifn ifo gilbert_mixer
Vvdd vdd 0 @VDD@
Rrf rf 0 @RSRC@
Rload ifp ifn @RLOAD@
Rprobe ifo 0 1meg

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

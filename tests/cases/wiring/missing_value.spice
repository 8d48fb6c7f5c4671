* wiring resistor without its value
.subckt gilbert_mixer VDD VSS RFP RFN LOP LON IFP IFN
X0 qs1 glp IFP VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
Rw0 qs1 qs1__a_9692_4528t15 0.8
Rw1 VSS VSS__label9xt28
.ends gilbert_mixer

* CM amplifier input on a net other than CMS
.subckt gilbert_mixer VDD VSS RFP RFN LOP LON IFP IFN
XMA1 CMD CMX CMT VSS sky130_fd_pr__nfet_01v8 W=1 L=1
XMA2 CMG CMR CMT VSS sky130_fd_pr__nfet_01v8 W=1 L=1
.ends gilbert_mixer

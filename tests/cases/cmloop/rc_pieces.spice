* loop devices as an rc extraction writes them: renumbered, terminals on net pieces
.subckt gilbert_mixer VDD VSS RFP RFN LOP LON IFP IFN
X0 CMT__2 CMS__3 CMD VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58
+ w=1 l=1
X1 CMG__1 CMR CMT__1 VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X2 CMD CMD VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=1
X3 CMS__1 IFP VSS sky130_fd_pr__res_high_po_0p35 l=12.5
X4 VSS VSS CMS__2 VSS sky130_fd_pr__nfet_01v8 w=1 l=1
R0 CMS__1 CMS__3 12.4
R1 CMT__1 CMT__2 3.1
.ends gilbert_mixer

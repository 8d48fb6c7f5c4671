* gilbert_mixer in the layout of an RC extraction, for the wiring parser
.subckt gilbert_mixer VDD VSS RFP RFN LOP LON IFP IFN
X0 qs1__a_9692_4528t15 glp__a_9732_10130t11 IFP__label5xt10 VSS__label9xt28 sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X1 qs2 gln IFN__label7xt1 VSS__label9xt0 sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X2 SR1__a_7226_1248t5 grf1 qs1 VSS__label9xt18 sky130_fd_pr__nfet_01v8 w=5 l=0.15
X3 sr2__a_7316_2092t15 grf2 qs2__a_9782_6116t22 VSS__label9xt1 sky130_fd_pr__nfet_01v8 w=5 l=0.15
X4 vbrf net_53_45_94_03__a_10690_18806t0 VSS__label9xt7 sky130_fd_pr__res_high_po_0p35 l=5.05
X5 VDD__label0xt9 vp vbrf__a_4041_10397t4 VDD__label0xt8 sky130_fd_pr__pfet_01v8 w=8 l=1
X6 vn__a_4100_9000t0 vbrf VSS__label9xt5 VSS
+ sky130_fd_pr__nfet_01v8 w=1 l=1
X7 LON__label4xt0 gln sky130_fd_pr__cap_mim_m3_1 l=19.24 w=19.24
Rw0 RFP RFP__label1xt0 0.142436
Rw1 sr1 sr1__a_7226_1248t5 12.5
Rw2 sr1__a_7226_1248t0 Sr1__a_7226_1248t1 3.25
Rw3 SR1__a_7226_1248t1 sr1 1.75
Rw4 sr2__a_7316_2092t15 sr2 12.5
Rw5 sr2 sr2__a_7316_2092t3 2.5
Rw6 qs1 qs1__a_9692_4528t15 0.8
Rw7 qs1__a_9692_4528t15 qs1__a_9692_4528t2 96.5
Rw8 qs2__a_9782_6116t22 qs2__a_9782_6116t4 96.5
Rw9 VSS VSS__label9xt28 0.3
Rw10 VSS__label9xt28 VSS__label9xt0 0.45
Rw11 VSS VSS__label9xt5 1.2e-1
Rw12 VSS__label9xt40 VSS__label9xt41 0.6
Rw13 VDD VDD__label0xt9 0.25
Rw14 VDD__label0xt9 VDD__label0xt8 0.5
Rw15 IFP IFP__label5xt10 0.935455
Rw16 net_53_45_94_03 net_53_45_94_03__a_10690_18806t0 4.1
Rw17 vbrf vbrf__a_4041_10397t4 7.2
Cw0 IFN__label7xt1 IFP__label5xt10 1.59732e-15
Cw1 grf1 VSS 2.1e-16
Cw2 lop__label3xt0 VSS 1.0e-16
.ends gilbert_mixer

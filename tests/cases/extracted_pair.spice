* pair, written in the form Magic extracts
.subckt pair gp gn sp sn dp dn vss
X0 sp gp dp vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X1 dp gp sp vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X2 dp gp sp vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=1.55 ps=10.62 w=5 l=0.15
X3 sp gp dp vss sky130_fd_pr__nfet_01v8 ad=1.55 pd=10.62 as=0.825 ps=5.33 w=5 l=0.15
X4 dn gn sn vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15 m=2
X5 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X6 gp sp sky130_fd_pr__cap_mim_m3_1 l=3.1 w=3.1
X7 gp sp sky130_fd_pr__cap_mim_m3_1 l=3.1
+ w=3.1
X8 sp gp sky130_fd_pr__cap_mim_m3_1 l=3.1 w=3.1
X9 vss vss sky130_fd_pr__cap_mim_m3_1 l=3.1 w=3.1
Cw0 gp vss 3.5e-15
.ends

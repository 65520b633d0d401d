* three fingers of one device, one turned over, a second device and a dummy
.subckt pair A B G H VSS
X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.6 ps=4 w=1 l=0.15
X1 B G A VSS sky130_fd_pr__nfet_01v8 ad=0.6 pd=4 as=0.3 ps=2 w=1 l=0.15
X2 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.6 ps=4 w=1 l=0.15
X3 A H B VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.3 ps=2 w=1 l=0.15
X4 B B B VSS sky130_fd_pr__pfet_01v8 ad=0.2 pd=1.2k as=0.4 ps=2.4k w=1 l=0.15
X5 A B sky130_fd_pr__cap_mim_m3_1 w=5 l=5
C0 A B 1.5e-16
.ends pair

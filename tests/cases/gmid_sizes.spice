* gm/ID size extraction case: fingers, copies, continuation and comments
.subckt case A B C VDD VSS
XM1  A B C VSS  sky130_fd_pr__nfet_01v8 w=70 l=0.5 nf=14 ad=10.875 as=10.875 pd=79.35 ps=79.35   $ w=99 in a comment
XM2  A B C VSS  sky130_fd_pr__nfet_01v8 w=1.5 l=0.4 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=30 mult=30
XM3  A B C VSS  Sky130_FD_PR__NFET_01V8 W=1.5 L=0.4
XM4  A B VDD VDD sky130_fd_pr__pfet_01v8
+ w=308 l=0.2 nf=14 ad=47.85 as=47.85 pd=334.35 ps=334.35
XC1  A B sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XR1  A B VSS sky130_fd_pr__res_high_po w=0.35 l=25.85
* XM5 A B C VSS sky130_fd_pr__nfet_01v8 w=9 l=9
.ends case

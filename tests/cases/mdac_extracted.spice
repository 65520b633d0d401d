* the drawn MDAC in Magic's extracted form: the array's case with its outputs
* as RESP and RESN, the bottom plates as inner nets, two of them in lower
* case as Magic writes them, and transistors beside it
.subckt mdac INP INN GATEP GATEN RESP RESN D1 P1 P2 VREFP VREFN VCMI VDD VSS
X100 INP GATEP BP1 VSS sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.15
X101 BP1 UP VREFP VREFP sky130_fd_pr__pfet_01v8 ad=9.28 pd=64.58 as=9.28 ps=64.58 w=32 l=0.15
X102 SUMP TOPGATE VCMI VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X0 sump bp1 sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X1 SUMP BP2 sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X2 SUMP BP3 sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X3 SUMP BP4 sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X4 SUMP BP5 sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X5 SUMP BP6 sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X6 SUMP BP7 sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X7 SUMP BP8 sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X8 sumn bn1 sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X9 SUMN BN2 sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X10 SUMN BN3 sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X11 SUMN BN4 sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X12 SUMN BN5 sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X13 SUMN BN6 sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X14 SUMN BN7 sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X15 SUMN BN8 sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X16 SUMP RESP sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X17 SUMP RESP sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X18 SUMN RESN sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X19 SUMN RESN sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X20 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X21 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X22 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X23 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X24 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X25 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X26 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X27 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X28 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X29 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X30 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X31 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X32 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X33 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X34 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X35 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X36 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X37 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X38 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X39 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X40 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X41 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
Cw0 BP1 SUMP 4e-15
Cw1 BP1 VSS 5.4e-15
Cw2 BP1 untied_substrate 2.6e-15
Cw3 BP2 SUMP 3e-15
Cw4 SUMP BP2 1f
Cw5 BP2 VSS 5.4e-15
Cw6 BP2 untied_substrate 2.6e-15
Cw7 BP3 SUMP 4e-15
Cw8 BP3 VSS 5.4e-15
Cw9 BP3 untied_substrate 2.6e-15
Cw10 BP4 SUMP 4e-15
Cw11 BP4 VSS 5.4e-15
Cw12 BP4 untied_substrate 2.6e-15
Cw13 BP5 SUMP 4e-15
Cw14 BP5 VSS 5.4e-15
Cw15 BP5 untied_substrate 2.6e-15
Cw16 BP6 SUMP 4e-15
Cw17 BP6 VSS 5.4e-15
Cw18 BP6 untied_substrate 2.6e-15
Cw19 BP7 SUMP 4e-15
Cw20 BP7 VSS 5.4e-15
Cw21 BP7 untied_substrate 2.6e-15
Cw22 BP8 SUMP 4e-15
Cw23 BP8 VSS 5.4e-15
Cw24 BP8 untied_substrate 2.6e-15
Cw25 BN1 SUMN 4e-15
Cw26 BN1 VSS 5.4e-15
Cw27 BN1 untied_substrate 2.6e-15
Cw28 BN2 SUMN 4e-15
Cw29 BN2 VSS 5.4e-15
Cw30 BN2 untied_substrate 2.6e-15
Cw31 BN3 SUMN 4e-15
Cw32 BN3 VSS 5.4e-15
Cw33 BN3 untied_substrate 2.6e-15
Cw34 BN4 SUMN 4e-15
Cw35 BN4 VSS 5.4e-15
Cw36 BN4 untied_substrate 2.6e-15
Cw37 BN5 SUMN 4.05e-15
Cw38 BN5 VSS 5.4e-15
Cw39 BN5 untied_substrate 2.6e-15
Cw40 BN6 SUMN 4e-15
Cw41 BN6 VSS 5.4e-15
Cw42 BN6 untied_substrate 2.6e-15
Cw43 BN7 SUMN 4e-15
Cw44 BN7 VSS 5.4e-15
Cw45 BN7 untied_substrate 2.6e-15
Cw46 BN8 SUMN 4e-15
Cw47 BN8 VSS 5.4e-15
Cw48 BN8 untied_substrate 2.6e-15
Cw49 BP1 BN1 6.4e-15
Cw50 BP3 SUMN 2.1e-17
Cw51 RESP SUMP 8e-15
Cw52 RESN SUMN 8.3e-15
Cw53 SUMN SUMP 1.7e-14
Cw54 SUMP VSS 4.5e-14
Cw55 SUMN VSS 4.5e-14
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
C900 SUMP RESP 0.5f
.ends

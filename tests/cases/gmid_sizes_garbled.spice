* gm/ID size extraction case: a width the table cannot read
XM1  A B C VSS  sky130_fd_pr__nfet_01v8 w={2*wunit} l=0.5

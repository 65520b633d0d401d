* ==============================================================================
* phases.spice  non-overlapping phases and INIT counter
* ==============================================================================

.subckt phases CLK PD P1 P1B P1E P1EB P2 P2B P2E P2EB LATCH LATCHB INIT INITB
+ PDB VDD VSS

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------
Xclkn      CLK     VSS VSS VDD VDD clkn    sky130_fd_sc_hd__inv_1
XMdrv_pdbn   PDB     PD      VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2 mult=2 ad=0.1885 as=0.1885 pd=1.88 ps=1.88   $ PD gates, not timed; 2 fingers as inv_2
XMdrv_pdbp   PDB     PD      VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ as XMdrv_pdbn

* ------------------------------------------------------------------------------
* Cross-coupled core
* ------------------------------------------------------------------------------
* Each phase waits for the other phase's output pin, delayed, so the gap is
* kept at the pins whatever their load. Timing figures beside the cells are
* from the phases bench on its load estimates.
Xcore1     clkn gap2 PD VSS VSS VDD VDD early1 sky130_fd_sc_hd__nor3_1
Xcore2     CLK  gap1 PD VSS VSS VDD VDD early2 sky130_fd_sc_hd__nor3_1

Xgap1      P1      VSS VSS VDD VDD gap1    sky130_fd_sc_hd__dlygate4sd3_1     $ gap 1.5 ns at tt, 1.9 ns at slow_cold, 1.19 ns at fast_hot, with hold2
Xgap2      P2      VSS VSS VDD VDD gap2    sky130_fd_sc_hd__dlygate4sd3_1     $ gap 1.5 ns at tt, 1.9 ns at slow_cold, 1.19 ns at fast_hot, with hold1

* ------------------------------------------------------------------------------
* P1 and P1E
* ------------------------------------------------------------------------------
* P1 follows early1 through hold1. P1E is gated off by CLK itself, so it
* falls ahead of P1 and rises with it.
Xhold1     early1  VSS VSS VDD VDD hold1   sky130_fd_sc_hd__clkdlybuf4s50_2   $ P1E lead 0.51 ns at tt, 0.68 ns at slow_cold
Xp1n       hold1   VSS VSS VDD VDD drive1n sky130_fd_sc_hd__inv_1
XMp1an       drive1a drive1n VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2 mult=2 ad=0.1885 as=0.1885 pd=1.88 ps=1.88   $ stage of the driver chain; 2 fingers as inv_2
XMp1ap       drive1a drive1n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ as XMp1an
XMp1bn       drive1b drive1a VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2 mult=2 ad=0.1885 as=0.1885 pd=1.88 ps=1.88   $ stage of the driver chain; 2 fingers as inv_2
XMp1bp       drive1b drive1a VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ as XMp1bn
XMdrv_p1n    P1      drive1b VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=12 mult=12 ad=0.1885 as=0.1885 pd=1.88 ps=1.88   $ 230 fF, 0.32 ns rise at tt, 0.45 ns at slow_cold; 12 fingers as inv_12
XMdrv_p1p    P1      drive1b VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=12 mult=12 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ as XMdrv_p1n
XMdrv_p1bn   P1B     drive1a VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=12 mult=12 ad=0.1885 as=0.1885 pd=1.88 ps=1.88   $ 215 fF, 0.30 ns rise at tt, 0.42 ns at slow_cold; 12 fingers as inv_12
XMdrv_p1bp   P1B     drive1a VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=12 mult=12 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ as XMdrv_p1bn

Xdrv_p1eb  drive1a CLK    VSS VSS VDD VDD P1EB sky130_fd_sc_hd__nand2_2   $ 35 fF, P1E rise near P1's
XMdrv_p1en   P1E     P1EB    VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2 mult=2 ad=0.1885 as=0.1885 pd=1.88 ps=1.88   $ 30 fF, 0.16 ns fall at tt, 0.20 ns at slow_cold; 2 fingers as inv_2
XMdrv_p1ep   P1E     P1EB    VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ as XMdrv_p1en

* ------------------------------------------------------------------------------
* P2 and P2E
* ------------------------------------------------------------------------------
Xhold2     early2  VSS VSS VDD VDD hold2   sky130_fd_sc_hd__clkdlybuf4s50_2   $ P2E lead 0.52 ns at tt, 0.68 ns at slow_cold
Xp2n       hold2   VSS VSS VDD VDD drive2n sky130_fd_sc_hd__inv_1
XMp2an       drive2a drive2n VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2 mult=2 ad=0.1885 as=0.1885 pd=1.88 ps=1.88   $ stage of the driver chain; 2 fingers as inv_2
XMp2ap       drive2a drive2n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ as XMp2an
XMp2bn       drive2b drive2a VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=4 mult=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88   $ stage of the driver chain; 4 fingers as inv_4
XMp2bp       drive2b drive2a VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ as XMp2bn
XMdrv_p2n    P2      drive2b VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=16 mult=16 ad=0.1885 as=0.1885 pd=1.88 ps=1.88   $ 315 fF, 0.33 ns rise at tt, 0.46 ns at slow_cold; 16 fingers as inv_16
XMdrv_p2p    P2      drive2b VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ as XMdrv_p2n
XMdrv_p2bn   P2B     drive2a VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=12 mult=12 ad=0.1885 as=0.1885 pd=1.88 ps=1.88   $ 200 fF, 0.17 ns fall at tt, 0.20 ns at slow_cold; 12 fingers as inv_12
XMdrv_p2bp   P2B     drive2a VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=12 mult=12 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ as XMdrv_p2bn

Xdrv_p2eb  drive2a early2 VSS VSS VDD VDD P2EB sky130_fd_sc_hd__nand2_1   $ pin and wire only
Xdrv_p2e   P2EB    VSS VSS VDD VDD P2E     sky130_fd_sc_hd__inv_1      $ pin and wire only

* ------------------------------------------------------------------------------
* LATCH
* ------------------------------------------------------------------------------
* LATCH falls on early1, a stage ahead of P1, and rises on the delayed P1
* that also starts P2.
Xlc        early1 gap1 PD VSS VSS VDD VDD latchn sky130_fd_sc_hd__nor3_1
XMdrv_latbn  LATCHB  latchn  VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2 mult=2 ad=0.1885 as=0.1885 pd=1.88 ps=1.88   $ 50 fF and LATCH's driver; 2 fingers as inv_2
XMdrv_latbp  LATCHB  latchn  VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ as XMdrv_latbn
XMdrv_latn   LATCH   LATCHB  VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=4 mult=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88   $ 100 fF, 0.42 ns rise at tt, 0.58 ns at slow_cold; 4 fingers as inv_4
XMdrv_latp   LATCH   LATCHB  VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ as XMdrv_latn

* ------------------------------------------------------------------------------
* INIT counter
* ------------------------------------------------------------------------------
* count0 toggles on CLK until done is set. count1 and done shift on each
* fall of count0, so done rises on the 4th CLK rising edge and then holds.
Xtoggle    count0 done VSS VSS VDD VDD next0 sky130_fd_sc_hd__nor2_1
Xf0        CLK     next0  PDB VSS VSS VDD VDD count0 sky130_fd_sc_hd__dfrtp_1
Xf1        count0  VDD    PDB VSS VSS VDD VDD count1 sky130_fd_sc_hd__dfrtn_1
Xf2        count0  count1 PDB VSS VSS VDD VDD done   sky130_fd_sc_hd__dfrtn_1

Xdrv_init  done    VSS VSS VDD VDD INIT    sky130_fd_sc_hd__inv_1      $ 30 fF, not timed
Xdrv_initb INIT    VSS VSS VDD VDD INITB   sky130_fd_sc_hd__inv_1      $ 30 fF, not timed

.ends phases

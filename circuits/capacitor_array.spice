* ==============================================================================
* capacitor_array.spice  MDAC units and feedback capacitors
* ==============================================================================

* Units on the summing node with the MIM top plate (c0), so the bottom plate's
* larger parasitic to substrate hangs on the driven side.

.subckt capacitor_array BP1 BP2 BP3 BP4 BP5 BP6 BP7 BP8
+ BN1 BN2 BN3 BN4 BN5 BN6 BN7 BN8 SUMP SUMN OUTP OUTN VSS

* ------------------------------------------------------------------------------
* P side units, Cu = 2 fF/um2 x (6.92 + 0.15)^2 = 100 fF
* ------------------------------------------------------------------------------
XCP1 SUMP BP1 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92    $ Cu, sized for kT/C
XCP2 SUMP BP2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92    $ Cu, sized for kT/C
XCP3 SUMP BP3 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92    $ Cu, sized for kT/C
XCP4 SUMP BP4 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92    $ Cu, sized for kT/C
XCP5 SUMP BP5 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92    $ Cu, sized for kT/C
XCP6 SUMP BP6 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92    $ Cu, sized for kT/C
XCP7 SUMP BP7 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92    $ Cu, sized for kT/C
XCP8 SUMP BP8 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92    $ Cu, sized for kT/C

* ------------------------------------------------------------------------------
* N side units
* ------------------------------------------------------------------------------
XCN1 SUMN BN1 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92    $ Cu, sized for kT/C
XCN2 SUMN BN2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92    $ Cu, sized for kT/C
XCN3 SUMN BN3 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92    $ Cu, sized for kT/C
XCN4 SUMN BN4 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92    $ Cu, sized for kT/C
XCN5 SUMN BN5 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92    $ Cu, sized for kT/C
XCN6 SUMN BN6 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92    $ Cu, sized for kT/C
XCN7 SUMN BN7 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92    $ Cu, sized for kT/C
XCN8 SUMN BN8 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92    $ Cu, sized for kT/C

* ------------------------------------------------------------------------------
* Feedback, two units each in parallel (gain 8Cu / 2Cu = 4)
* ------------------------------------------------------------------------------
XCFP1 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92  $ half of Cf = 2 Cu
XCFP2 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92  $ half of Cf = 2 Cu
XCFN1 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92  $ half of Cf = 2 Cu
XCFN2 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92  $ half of Cf = 2 Cu

* ------------------------------------------------------------------------------
* Dummy ring, both plates grounded
* ------------------------------------------------------------------------------
* One line for each drawn dummy, the ring of 22 around the 4 x 5 active units.
XCD1  VSS VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92    $ unit size, so edge units etch alike
XCD2  VSS VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92    $ unit size, so edge units etch alike
XCD3  VSS VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92    $ unit size, so edge units etch alike
XCD4  VSS VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92    $ unit size, so edge units etch alike
XCD5  VSS VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92    $ unit size, so edge units etch alike
XCD6  VSS VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92    $ unit size, so edge units etch alike
XCD7  VSS VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92    $ unit size, so edge units etch alike
XCD8  VSS VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92    $ unit size, so edge units etch alike
XCD9  VSS VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92    $ unit size, so edge units etch alike
XCD10 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92    $ unit size, so edge units etch alike
XCD11 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92    $ unit size, so edge units etch alike
XCD12 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92    $ unit size, so edge units etch alike
XCD13 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92    $ unit size, so edge units etch alike
XCD14 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92    $ unit size, so edge units etch alike
XCD15 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92    $ unit size, so edge units etch alike
XCD16 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92    $ unit size, so edge units etch alike
XCD17 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92    $ unit size, so edge units etch alike
XCD18 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92    $ unit size, so edge units etch alike
XCD19 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92    $ unit size, so edge units etch alike
XCD20 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92    $ unit size, so edge units etch alike
XCD21 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92    $ unit size, so edge units etch alike
XCD22 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92    $ unit size, so edge units etch alike
.ends capacitor_array

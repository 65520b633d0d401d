gm/ID sweep of the core transistors
* ==============================================================================
* gmid.sp  gm/ID, ID/W, intrinsic gain and fT sweeps
* ==============================================================================

.lib @KIT_LIB@ @CORNER@
.temp @TEMP@
.param nw=5 nl=0.15 pw=5 pl=0.15

* nfet at Vds = 0.9 V, pfet at Vsd = 0.9 V, one finger each, gate swept
VDN dn 0 0.9
VGN gn 0 0.5
XMN dn gn 0 0 sky130_fd_pr__nfet_01v8 w={nw} l={nl} ad={0.29*nw} as={0.29*nw}
+ pd={2*nw + 0.58} ps={2*nw + 0.58}
VDP dp 0 0.9
VGP vs gp 0.5
XMP dp gp vs vs sky130_fd_pr__pfet_01v8 w={pw} l={pl} ad={0.29*pw} as={0.29*pw}
+ pd={2*pw + 0.58} ps={2*pw + 0.58}
VSP vs 0 1.8

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
@SWEEPS@
.endc
.end

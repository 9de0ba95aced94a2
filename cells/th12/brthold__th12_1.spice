* brthold__th12_1 -- TH12 (OR2 of NCL), drive 1.
* Hand-written schematic; not derived from the layout.
* Z is 1 when A or B is 1. ZB is the inner node (NOR), Z its inverse.
*   set    A + B pulls ZB low                          MN1, MN2
*   reset  A'B' (two pfet_01v8 in series)              MP1, MP2
*   output inverter ZB -> Z                            MN3, MP3
.subckt brthold__th12_1 A B VGND VNB VPB VPWR Z
XMN1 ZB A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN2 ZB B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP1 rp1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMP2 ZB B rp1 VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMN3 Z ZB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP3 Z ZB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends brthold__th12_1

* brthold__th22st_1 -- TH22 (the C-element), static topology, drive 1.
* Hand-written schematic; not derived from the layout.
* Z rises when A and B are both 1 and falls only when both are 0.
* ZB is the inner node, Z its inverse.
*   set    AB pulls ZB low                             MN1, MN2
*   hold1  Z(A+B) keeps ZB low while Z=1               MN3..MN5
*   reset  A'B' (two pfet_01v8 in series)              MP1, MP2
*   hold0  Z'(A'+B') keeps ZB high while Z=0 (hvt)     MP3..MP5
*   output inverter ZB -> Z                            MN6, MP6
.subckt brthold__th22st_1 A B VGND VNB VPB VPWR Z
* set network
XMN1 ZB A sn1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN2 sn1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* hold1 network: hn1 is the hold-network node
XMN3 ZB A hn1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN4 ZB B hn1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN5 hn1 Z VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* reset network
XMP1 rp1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMP2 ZB B rp1 VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
* hold0 network: hp1 is the hold-network node
XMP3 hp1 Z VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP4 ZB A hp1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP5 ZB B hp1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* output inverter
XMN6 Z ZB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP6 Z ZB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends brthold__th22st_1

* brthold__th23cglp_1 -- TH23 built as one complex gate plus feedback, drive 1,
* redrawn with the leakage sizing: every pfet at minimum width, every nfet at
* the width of least leakage (0.42 um on SKY130, by this project's sweep).
* Hand-written schematic; not derived from the layout.
* With the output Z fed back as a fourth input, TH23 with hysteresis is the
* symmetric 2-of-4 function of A, B, C, Z: ZB is pulled low when at least two
* of A, B, C, Z are 1 and pulled high when at most one is, a fully
* complementary complex gate; an inverter makes Z.
*   pull-down  A(B+C+Z) + B(C+Z) + CZ                     MN1..MN9
*   pull-up    A'B'(C'+Z') + C'Z'(A'+B')                  MP1..MP8
*              (the reset path A'B'C' in pfet_01v8, the rest hvt)
*   all devices W = 0.42 um, L = 0.15 um
*   output inverter ZB -> Z                               MN10, MP9
.subckt brthold__th23cglp_1 A B C VGND VNB VPB VPWR Z
* pull-down
XMN1 ZB A pn1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 pn1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3 pn1 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN4 pn1 Z VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN5 ZB B pn2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN6 pn2 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN7 pn2 Z VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN8 ZB C pn3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN9 pn3 Z VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* pull-up: A'B'(C'+Z')
XMP1 pp1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP2 pp2 B pp1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP3 ZB C pp2 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP4 ZB Z pp2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* pull-up: C'Z'(A'+B')
XMP5 pp3 C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP6 pp4 Z pp3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP7 ZB A pp4 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP8 ZB B pp4 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* output inverter
XMN10 Z ZB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP9 Z ZB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends brthold__th23cglp_1

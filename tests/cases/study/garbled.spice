* Deliberate test input: a garbled netlist of brthold__th23st_1 (written for
* tests/t_study.tcl; the study must fail on it).  The .subckt line and device
* sizes are intact; device lines are cut mid-way and a node list is scrambled,
* so ngspice can't build the circuit.  (.ends is present: the device lines,
* not a missing .ends, make it fail.)
.subckt brthold__th23st_1 A B C VGND VNB VPB VPWR Z
XMN1 ZB A sn1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN2 sn1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN3 sn1 C VGND w=0.65 l=0.15
XMN4 ZB B sn2 VNB sky130_fd_pr__nf%t_01v8 w=0.65 l=0.15
XMP1 rp1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMP3 ZB C rp2 VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMN10 Z ZB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP10 Z ZB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends brthold__th23st_1

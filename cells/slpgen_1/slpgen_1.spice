* slpgen_1   sleep generator, X = A + NOT B_N
.subckt slpgen_1 A B_N VGND VNB VPB VPWR X
* input inverter
XMN0 AN A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.70 l=0.40
XMP0 AN A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.94 l=0.40
* nand2 of AN and B_N
XMN1 m AN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.70 l=0.35
XMN2 X B_N m VNB sky130_fd_pr__nfet_01v8_lvt w=0.70 l=0.35
XMP1 X AN VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.94 l=0.35
XMP2 X B_N VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.94 l=0.35
.ends

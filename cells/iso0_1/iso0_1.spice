* iso0_1   isolation cell, X = A, held low while SLEEP
.subckt iso0_1 A SLEEP VGND VNB VPB VPWR X
* input inverter
XMN0 AN A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.40
XMP0 AN A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.94 l=0.40
* nor2 of AN and SLEEP
XMN1 X AN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.35
XMN2 X SLEEP VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMP1 m AN VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.94 l=0.35
XMP2 X SLEEP m VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
.ends

* lsh_1   level shifter, X = A with A in the VDDL domain
.subckt lsh_1 A VDDL VGND VNB VPB VPWR X
* input inverter on VDDL, its pfet in the VPWR nwell
XMN0 AN A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.70 l=0.40
XMP0 AN A VDDL VPB sky130_fd_pr__pfet_01v8_lvt w=0.94 l=0.40
* pull-downs, two fingers each
XMN1 NQ A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.70 l=0.35
XMN2 NQ A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.70 l=0.35
XMN3 Q AN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.70 l=0.35
XMN4 Q AN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.70 l=0.35
* cross-coupled pull-ups
XMP1 NQ Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.0
XMP2 Q NQ VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.0
* output inverter
XMN5 X NQ VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.70 l=0.35
XMP3 X NQ VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.94 l=0.35
.ends

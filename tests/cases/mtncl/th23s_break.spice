* th23s_break   2-of-3 gate whose set and hold networks need one diffusion break
.subckt th23s_1 A B C SLEEP VGND VNB VPB VPWR X
XMN0 SB SLEEP VGND VNB sky130_fd_pr__nfet_01v8 w=0.70 l=0.40
XMP0 SB SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.40
XMN3 m SB VGND VNB sky130_fd_pr__nfet_01v8 w=0.70 l=0.15
XMP3 Z SB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMN4 X Z VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.70 l=0.35
XMP4 X Z h VPB sky130_fd_pr__pfet_01v8_lvt w=0.94 l=0.35
XMP5 h SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.88 l=0.15
XMN10 Z A n1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.70 l=0.35
XMN11 n1 B m VNB sky130_fd_pr__nfet_01v8_lvt w=0.70 l=0.35
XMN12 Z A n2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.70 l=0.35
XMN13 Z B n2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.70 l=0.35
XMN14 n2 C m VNB sky130_fd_pr__nfet_01v8_lvt w=0.70 l=0.35
XMP10 VPWR A p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.35
XMP11 VPWR B p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.35
XMP12 p1 C Z VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.35
XMP13 p1 A p2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.35
XMP14 p2 B Z VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.35
.ends

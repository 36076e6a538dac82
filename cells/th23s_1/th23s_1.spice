* th23s_1   MTNCL 2-of-3 gate with sleep, X = A B + A C + B C, held low while SLEEP
.subckt th23s_1 A B C SLEEP VGND VNB VPB VPWR X
* sleep inverter
XMN0 SB SLEEP VGND VNB sky130_fd_pr__nfet_01v8 w=0.70 l=0.40
XMP0 SB SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.40
* set network A B | C (A | B) through the sleep nfet
XMN1 Z A n1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.70 l=0.35
XMN2 n1 B m VNB sky130_fd_pr__nfet_01v8_lvt w=0.70 l=0.35
XMN5 Z C n2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.70 l=0.35
XMN6 n2 A m VNB sky130_fd_pr__nfet_01v8_lvt w=0.70 l=0.35
XMN7 n2 B m VNB sky130_fd_pr__nfet_01v8_lvt w=0.70 l=0.35
XMN3 m SB VGND VNB sky130_fd_pr__nfet_01v8 w=0.70 l=0.15
* hold-0 network (A | B) (C | A B) and sleep pull-up
XMP1 p1 A Z VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.35
XMP2 p1 B Z VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.35
XMP5 VPWR C p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.35
XMP6 VPWR A p2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.35
XMP7 p2 B p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.35
XMP3 Z SB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* output inverter, its pfet under a header that SLEEP turns off
XMN4 X Z VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.70 l=0.35
XMP4 X Z h VPB sky130_fd_pr__pfet_01v8_lvt w=0.94 l=0.35
XMP8 h SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.88 l=0.15
.ends

* th22s_1   MTNCL 2-of-2 gate with sleep, X = A B, held low while SLEEP
.subckt th22s_1 A B SLEEP VGND VNB VPB VPWR X
* sleep inverter
XMN0 SB SLEEP VGND VNB sky130_fd_pr__nfet_01v8 w=0.70 l=0.40
XMP0 SB SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.40
* set network through the sleep nfet
XMN1 Z B m1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.70 l=0.35
XMN2 m1 A m2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.70 l=0.35
XMN3 m2 SB VGND VNB sky130_fd_pr__nfet_01v8 w=0.70 l=0.15
* hold-0 network and sleep pull-up
XMP1 Z B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.35
XMP2 Z A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.35
XMP3 Z SB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* output inverter, its pfet under a header that SLEEP turns off
XMN4 X Z VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.70 l=0.35
XMP4 X Z h VPB sky130_fd_pr__pfet_01v8_lvt w=0.94 l=0.35
XMP5 h SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.82 l=0.15
.ends

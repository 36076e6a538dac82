* threshold_0v305   switches both ways at VDDL above 0.305 V
.subckt lsh_1 A VDDL VGND VNB VPB VPWR X
BX drive VGND V = ((v(VDDL) > 0.305) && (v(A) > 0.5 * v(VDDL))) ? v(VPWR) : 0
RX drive out 1k
CX out   VGND 10f
EX X     VGND out VGND 1
.ends

* window_0v79   switches both ways at VDDL above 0.805 V and from 0.785 to 0.795 V only
.subckt lsh_1 A VDDL VGND VNB VPB VPWR X
BX drive VGND V = (((v(VDDL) > 0.805) || ((v(VDDL) > 0.785) && (v(VDDL) < 0.795))) && (v(A) > 0.5 * v(VDDL))) ? v(VPWR) : 0
RX drive out 1k
CX out   VGND 10f
EX X     VGND out VGND 1
.ends

* high_89pct   rises to 89 % of VPWR at VDDL above 0.705 V
.subckt lsh_1 A VDDL VGND VNB VPB VPWR X
BX drive VGND V = ((v(VDDL) > 0.705) && (v(A) > 0.5 * v(VDDL))) ? 0.89 * v(VPWR) : 0
RX drive out 1k
CX out   VGND 10f
EX X     VGND out VGND 1
.ends

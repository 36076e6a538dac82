* garbled   a stand-in whose source line is cut short
.subckt lsh_1 A VDDL VGND VNB VPB VPWR X
BX X VGND V = ((v(VDDL) > 0.805) && (v(A) >
.ends

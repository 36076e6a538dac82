* rises_in_4p7ns   X rises within 4.7 ns of A starting to move, the other edge within 0.5 ns, at VDDL above 0.705 V
.subckt lsh_1 A VDDL VGND VNB VPB VPWR X
Bset   set   VGND V = ((v(VDDL) > 0.705) && (v(A) > 0.5 * v(VDDL))) ? 1 : 0
Breset reset VGND V = ((v(VDDL) > 0.705) && (v(A) < 0.5 * v(VDDL))) ? 1 : 0
Sset   VPWR  q    set   VGND rising
Sreset q     VGND reset VGND falling
Rq     q     VGND 1G
Cq     q     VGND 100f
EX     X     VGND q VGND 1
.model rising  sw vt=0.5 vh=0 ron=20.19k roff=1e15
.model falling sw vt=0.5 vh=0 ron=1k roff=1e15
.ends

* rise_0v755_fall_0v785   X rises at VDDL above 0.755 V and falls above 0.785 V, else it holds
.subckt lsh_1 A VDDL VGND VNB VPB VPWR X
Bset   set   VGND V = ((v(VDDL) > 0.755) && (v(A) > 0.5 * v(VDDL))) ? 1 : 0
Breset reset VGND V = ((v(VDDL) > 0.785) && (v(A) < 0.5 * v(VDDL))) ? 1 : 0
Sset   VPWR  q    set   VGND latch
Sreset q     VGND reset VGND latch
Rq     q     VGND 1G
Cq     q     VGND 100f
EX     X     VGND q VGND 1
.model latch sw vt=0.5 vh=0 ron=1k roff=1e15
.ends

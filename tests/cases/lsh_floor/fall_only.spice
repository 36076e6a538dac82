* fall_only   X falls with A and never rises
.subckt lsh_1 A VDDL VGND VNB VPB VPWR X
Breset reset VGND V = (v(A) < 0.5 * v(VDDL)) ? 1 : 0
Sreset q     VGND reset VGND latch
Rq     q     VPWR 1G
Cq     q     VGND 100f
EX     X     VGND q VGND 1
.model latch sw vt=0.5 vh=0 ron=1k roff=1e15
.ends

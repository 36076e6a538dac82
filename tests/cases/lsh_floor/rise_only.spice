* rise_only   X rises with A and never falls
.subckt lsh_1 A VDDL VGND VNB VPB VPWR X
Bset set  VGND V = (v(A) > 0.5 * v(VDDL)) ? 1 : 0
Sset VPWR q    set VGND latch
Rq   q    VGND 1G
Cq   q    VGND 100f
EX   X    VGND q VGND 1
.model latch sw vt=0.5 vh=0 ron=1k roff=1e15
.ends

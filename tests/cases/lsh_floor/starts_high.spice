* starts_high   X is high from power-up, ignores the rise of A and falls with it
.subckt lsh_1 A VDDL VGND VNB VPB VPWR X
* The reset is held off for the first 2 ns, so the operating point leaves
* X at VPWR and the rise of A has nothing to do.
Breset reset VGND V = ((time > 2n) && (v(A) < 0.5 * v(VDDL))) ? 1 : 0
Sreset q     VGND reset VGND latch
Rq     q     VPWR 1G
Cq     q     VGND 100f
EX     X     VGND q VGND 1
.model latch sw vt=0.5 vh=0 ron=1k roff=1e15
.ends

* no_controller   a netlist that holds no ss_ctrl
.subckt other a b
r1 a b 1k
.ends

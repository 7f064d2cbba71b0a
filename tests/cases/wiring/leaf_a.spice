.subckt leaf_a in out clk vss
.ends leaf_a

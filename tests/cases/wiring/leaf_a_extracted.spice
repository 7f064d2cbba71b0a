* leaf_a, extracted
.subckt leaf_a in out clk vss
C1 out vss 2e-15
C2 out clk 0.1f
C3 in vss 1e-15
.ends leaf_a

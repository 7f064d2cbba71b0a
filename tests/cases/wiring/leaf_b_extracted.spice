* leaf_b, extracted
.subckt leaf_b hold vss
C1 hold vss 5e-15
.ends leaf_b

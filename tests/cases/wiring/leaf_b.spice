.subckt leaf_b hold vss
.ends leaf_b

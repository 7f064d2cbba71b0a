.subckt top_x vin holdp trk
+ vss
X1 vin holdp trk vss leaf_a
Xcore holdp vss leaf_b
.ends top_x

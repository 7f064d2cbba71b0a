* top_x, extracted
.subckt top_x vin holdp trk vss
R1 trk trk_ni sky130_fd_pr__res_generic_m2 w=0.14 l=100
R2 trk_ni trk_pi sky130_fd_pr__res_generic_m2 w=0.14 l=35
R3 trk trk_nq sky130_fd_pr__res_generic_m2 w=0.14 l=98
R4 trk_nq trk_pq sky130_fd_pr__res_generic_m2 w=0.14 l=35
C1 holdp vss 1e-14
C2 holdp trk 1.4e-16
C3 vin vss 1.5e-15
C4 holdn vss 2e-15
C5 holdn voutp 3e-17
.ends top_x

CROSH bias block tail current
* ------------------------------------------------------------------------------
* bias_tail.spice   Tail current set by the bias block
* ------------------------------------------------------------------------------

vsupply   vdd        0          {vdd}
vrail     rail       0          {vdd}
ibias     rail       ibias      1u

* pd falls at 1 us, as on wake-up
vpd       pd_source  0          PWL(0 {vdd} 1u {vdd} 1.0002u 0)
rpd       pd_source  pd         100

xbias     ibias  pd  nbias  vdd  0  crosh_bias

* ------------------------------------------------------------------------------
* One core's tail
* ------------------------------------------------------------------------------
* Fourteen units a side over R_T, as in crosh_core. The drains sit at the
* pair's common source, 0.344 V in a transient of crosh_core and crosh_bias
* at tt with both hold nodes at 0.9 V.
vdrain_p  drain_p    0          0.344
vdrain_n  drain_n    0          0.344

xtail_p0  drain_p  nbias  tail_p  0  sky130_fd_pr__nfet_01v8  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail_p1  drain_p  nbias  tail_p  0  sky130_fd_pr__nfet_01v8  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail_p2  drain_p  nbias  tail_p  0  sky130_fd_pr__nfet_01v8  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail_p3  drain_p  nbias  tail_p  0  sky130_fd_pr__nfet_01v8  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail_p4  drain_p  nbias  tail_p  0  sky130_fd_pr__nfet_01v8  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail_p5  drain_p  nbias  tail_p  0  sky130_fd_pr__nfet_01v8  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail_p6  drain_p  nbias  tail_p  0  sky130_fd_pr__nfet_01v8  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail_p7  drain_p  nbias  tail_p  0  sky130_fd_pr__nfet_01v8  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail_p8  drain_p  nbias  tail_p  0  sky130_fd_pr__nfet_01v8  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail_p9  drain_p  nbias  tail_p  0  sky130_fd_pr__nfet_01v8  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail_p10 drain_p  nbias  tail_p  0  sky130_fd_pr__nfet_01v8  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail_p11 drain_p  nbias  tail_p  0  sky130_fd_pr__nfet_01v8  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail_p12 drain_p  nbias  tail_p  0  sky130_fd_pr__nfet_01v8  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail_p13 drain_p  nbias  tail_p  0  sky130_fd_pr__nfet_01v8  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail_n0  drain_n  nbias  tail_n  0  sky130_fd_pr__nfet_01v8  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail_n1  drain_n  nbias  tail_n  0  sky130_fd_pr__nfet_01v8  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail_n2  drain_n  nbias  tail_n  0  sky130_fd_pr__nfet_01v8  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail_n3  drain_n  nbias  tail_n  0  sky130_fd_pr__nfet_01v8  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail_n4  drain_n  nbias  tail_n  0  sky130_fd_pr__nfet_01v8  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail_n5  drain_n  nbias  tail_n  0  sky130_fd_pr__nfet_01v8  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail_n6  drain_n  nbias  tail_n  0  sky130_fd_pr__nfet_01v8  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail_n7  drain_n  nbias  tail_n  0  sky130_fd_pr__nfet_01v8  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail_n8  drain_n  nbias  tail_n  0  sky130_fd_pr__nfet_01v8  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail_n9  drain_n  nbias  tail_n  0  sky130_fd_pr__nfet_01v8  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail_n10 drain_n  nbias  tail_n  0  sky130_fd_pr__nfet_01v8  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail_n11 drain_n  nbias  tail_n  0  sky130_fd_pr__nfet_01v8  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail_n12 drain_n  nbias  tail_n  0  sky130_fd_pr__nfet_01v8  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail_n13 drain_n  nbias  tail_n  0  sky130_fd_pr__nfet_01v8  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

xrt_p     tail_p     0  0  sky130_fd_pr__res_high_po  w=2.85 l=42.64
xrt_n     tail_n     0  0  sky130_fd_pr__res_high_po  w=2.85 l=42.64

* the nbias wire from the bias block to the tails, as estimated in the top cell
cwire     nbias      0          8f

.control
save nbias ibias i(vdrain_p) i(vdrain_n)
tran 10n 12u

* ------------------------------------------------------------------------------
* Tail current against 28 times the bench current
* ------------------------------------------------------------------------------
* The sources sink the tail current, so a failed meas leaves the positive sentinel.
let current_p = 1
let current_n = 1
meas tran current_p avg i(vdrain_p) from=10u to=12u
meas tran current_n avg i(vdrain_n) from=10u to=12u
if (current_p < 0) & (current_n < 0)
  let side_p_ua = -1e6 * current_p
  let side_n_ua = -1e6 * current_n
  let error = 100 * abs(-(current_p + current_n) / 28e-6 - 1)
  echo tail_p_ua = $&side_p_ua
  echo tail_n_ua = $&side_n_ua
  echo tail_error_pct = $&error
end
.endc

.end

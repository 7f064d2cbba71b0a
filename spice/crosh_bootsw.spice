* ------------------------------------------------------------------------------
* crosh_bootsw.spice   Bootstrapped NMOS sampling switch
* ------------------------------------------------------------------------------

.subckt crosh_bootsw vin vout trk hld vdd vss

* The NMOS whose terminals reach the boosted net or the guard's source (switch,
* follow, track, guard, drop) sit in one isolated p-well (deep n-well at vdd)
* tied to the bottom plate. The well follows vin in track and vss in hold, so
* no terminal of theirs is more than the boost away from their body.

* Sampling switch
* W: smallest whose estimated R_on stays under 300 ohm at ss_hot, the worst corner
xswitch  vin        gate       vout      bottom  sky130_fd_pr__nfet_01v8  w=5    l=0.15
+ ad=1.45   as=1.45   pd=10.58  ps=10.58

* Boost capacitor
* 150 fF: nine times the estimated gate-net load, so about 90 % of vdd reaches the gate
xboost   top        bottom     sky130_fd_pr__cap_mim_m3_1  w=8.5  l=8.5

* Bottom plate
* follow: charges the plate's series load (about 15 fF) in a few ns
* clear: no stronger than the gate pull-down, because a faster bottom plate left
* the gate 1.77 V above it at the hold edge (switch bench, ss_cold)
xfollow  vin        gate       bottom    bottom  sky130_fd_pr__nfet_01v8  w=1    l=0.15
+ ad=0.29   as=0.29   pd=2.58   ps=2.58
xclear   bottom     hld        vss       vss     sky130_fd_pr__nfet_01v8  w=1    l=0.15
+ ad=0.29   as=0.29   pd=2.58   ps=2.58

* Top plate charge
* The n-well sits on the top plate, so the p+ junction to vdd stays reversed in track.
* W: refills the charge shared with the gate net well inside one hold phase
xcharge  vdd        gate       top       top     sky130_fd_pr__pfet_01v8  w=1    l=0.15
+ ad=0.29   as=0.29   pd=2.58   ps=2.58

* Pass to the gate
* W: lifts the gate net in a few ns at the track edge
xpass    gate       pass_gate  top       top     sky130_fd_pr__pfet_01v8  w=2    l=0.15
+ ad=0.58   as=0.58   pd=4.58   ps=4.58

* Pass gate control
* The low side is the bottom plate, not vss, so the pass PMOS oxide never sees
* more than the boost. W: minimum, the only load is the pass PMOS gate.
xlift    pass_gate  trk        vdd       vdd     sky130_fd_pr__pfet_01v8  w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xstart   pass_gate  trk        bottom    vss     sky130_fd_pr__nfet_01v8  w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* The rising trk edge couples through the gate-drain overlap of lift and start
* and kicked pass_gate 0.13 V above vdd (switch bench, ss_cold). About 9 fF to
* vdd holds the kick under 50 mV.
xsteady  pass_gate  vdd        sky130_fd_pr__cap_mim_m3_1  w=2  l=2
xtrack   pass_gate  gate       bottom    bottom  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* Gate pull-down
* The pull-down ends on the bottom plate rather than vss. Tied to vss, the
* protection device took 1.95 V across it at the hold edge (switch bench, tt).
* Its source is driven to vdd in track instead of floating one threshold below.
* W: guard and drop keep pace with the bottom plate at the hold edge
xguard   gate       vdd        pulldown  bottom  sky130_fd_pr__nfet_01v8  w=2    l=0.15
+ ad=0.58   as=0.58   pd=4.58   ps=4.58
xdrop    pulldown   hld        bottom    bottom  sky130_fd_pr__nfet_01v8  w=2    l=0.15
+ ad=0.58   as=0.58   pd=4.58   ps=4.58
xrest    pulldown   hld        vdd       vdd     sky130_fd_pr__pfet_01v8  w=2    l=0.15
+ ad=0.58   as=0.58   pd=4.58   ps=4.58

* Wire loads
Cwire_gate  gate  vss  2f
Cwire_top   top   vss  2f

.ends crosh_bootsw

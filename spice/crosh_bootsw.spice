* ------------------------------------------------------------------------------
* crosh_bootsw.spice   Bootstrapped NMOS sampling switch
* ------------------------------------------------------------------------------

.subckt crosh_bootsw vin vout trk hld vdd vss

* The NMOS whose terminals reach the boosted net (switch, follow, track, guard,
* drop, release, reset) sit in one isolated p-well (deep n-well at vdd) tied to
* the bottom plate. The well follows vin in track and vss in hold, so no
* terminal of theirs is more than the boost away from their body.

* Sampling switch
* W: smallest whose estimated R_on stays under 300 ohm at ss_hot, the worst corner
xswitch  vin        gate       vout      bottom  sky130_fd_pr__nfet_01v8  w=5    l=0.15
+ ad=1.45   as=1.45   pd=10.58  ps=10.58

* Boost capacitor
* 13 um: keeps R_on 10 % under its limit at the low-capacitor hot crossings,
* with the drawn gate net, release line and well junction
xboost   top        bottom     sky130_fd_pr__cap_mim_m3_1  w=13   l=13

* Bottom plate
* follow: charges the plate's series load (about 15 fF) in a few ns
* clear: no longer than minimum, because a longer channel dumped its charge
* into the plate at the track edge and took the gate net below vss (ff)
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

* Release at the hold edge
* The release NMOS pulls the gate net onto the bottom plate while the plate
* still sits at vin. Its gate is kicked from the plate's level by about 0.8 vdd
* through the kick capacitor, so its drive does not depend on vin, where the
* hold pull-down below has only vdd - vin. Once the gate net is low, latch ties
* the release gate to the top plate for the rest of the hold phase, which keeps
* it within vdd of the plate while the plate is cleared. In track, reset holds
* it on the plate.
* kick inverter: minimum NMOS, 1 um PMOS for a fast rising edge into the kick
* kick capacitor: 16 um2. Smaller, the falling kick leaves the release gate
* above the plate's threshold until latch lifts it back to the top plate, and
* the boost drains into the plate (ff, low capacitors, 1.98 V, 85 C, drawn
* release line). Larger, it takes the release gate so far below the rising
* plate that the gate net stands more than vdd + 0.1 V over it (ss_cold).
* release: W = 4 um moves the gate net below vin + V_T within 0.3 ns at ss_cold
* reset: L = 2 um, weak enough not to bleed the kick before the gate net falls
* latch: minimum, keeps the release gate within 1.72 V of the plate while it
* is cleared (ss_cold)
xkick_n  kick       trk        vss       vss     sky130_fd_pr__nfet_01v8  w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xkick_p  kick       trk        vdd       vdd     sky130_fd_pr__pfet_01v8  w=1    l=0.15
+ ad=0.29   as=0.29   pd=2.58   ps=2.58
xkick    release    kick       sky130_fd_pr__cap_mim_m3_1  w=4.6  l=3.5
xrelease gate       release    bottom    bottom  sky130_fd_pr__nfet_01v8  w=4    l=0.15
+ ad=1.16   as=1.16   pd=8.58   ps=8.58
xreset   release    gate       bottom    bottom  sky130_fd_pr__nfet_01v8  w=0.42 l=2
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xlatch   release    gate       top       top     sky130_fd_pr__pfet_01v8  w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* Gate pull-down in hold
* The pull-down ends on the bottom plate rather than vss. Tied to vss, the
* protection device took 1.95 V across it at the hold edge (switch bench, tt).
* Its source is driven to vdd in track instead of floating one threshold below.
* rest: L = 1 um. Between hld falling and trk rising it feeds current through
* the guard and the still-open release into the plate, while the charge PMOS
* holds the top plate at vdd. At W = 2 um and L = 0.15 um that took a third of
* the boost off the top plate (R_on 298 ohm at tt).
* W: guard and drop keep pace with the bottom plate while it is cleared
xguard   gate       vdd        pulldown  bottom  sky130_fd_pr__nfet_01v8  w=2    l=0.15
+ ad=0.58   as=0.58   pd=4.58   ps=4.58
xdrop    pulldown   hld        bottom    bottom  sky130_fd_pr__nfet_01v8  w=2    l=0.15
+ ad=0.58   as=0.58   pd=4.58   ps=4.58
xrest    pulldown   hld        vdd       vdd     sky130_fd_pr__pfet_01v8  w=0.42 l=1   
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* Well junctions
* The p-well junction to the deep n-well and the deep n-well's junction to the
* substrate are not drawn here, because LVS refuses them. Magic gives them as
* area capacitance only, so layout/junctions.py adds the kit's typical pw2dn
* junction at the drawn p-well's area and perimeter, less Magic's part, to the
* extracted netlist that is signed off.

.ends crosh_bootsw

# Macros: extraction returned the netlist it was meant to build

## 1. Run

Each macro's own configuration (signoff/crosh_th.toml, signoff/crosh_iq.toml) names the netlist that is signed off, Magic's flat extraction with the switches' p-well junctions added by layout/junctions.py. The first make rule took Magic's extraction with `signoff extract signoff/crosh_iq.toml crosh_iq`. On a clean tree it stopped with "there is no file build/extracted/crosh_iq_wells.spice". On a built tree it copied that file back as the extraction, so junctions.py added a second set of junction capacitors (eight for four switches on the pair, and ngspice stopped on "device already exists: cwell_junction..." on the single channel), and a changed layout never reached the simulated netlist.

## 2. Cause

A configuration whose cell has an extracted key returns that netlist from `signoff extract` and leaves the layout unread.

## 3. Fix

Both macro configurations take the path from the variable wells, and the make rules extract with `-D wells=`, which empties it for that command alone. `signoff run` still signs off the junction netlist. A planted fault whose build is `make layout extracted` now reaches the simulated macro, which the four faults of signoff/crosh.toml and iq_q_far_clock in signoff/crosh_iq.toml showed in the runs that caught them.

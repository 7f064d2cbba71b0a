# crosh_bootsw: protection device overstressed at the hold edge

## 1. Run

`signoff sim signoff/crosh.toml switch --corner tt` with the gate pull-down ending on vss (switch W = 8 um, C_B 186 fF). The bench printed v_stress_max = 1.949 V, 49 mV over vdd + 0.1 V, and the per-pair breakdown of the same deck put it on the protection NMOS, from drain to source in the twice-full-scale instance. Every figure in this note is from the schematic, simulated in ngspice.

## 2. Cause

When hld rises, the lower NMOS pulls the protection device's source to vss within a few hundred picoseconds. The gate net cannot follow as fast, because the pass PMOS still ties it to the top plate and C_B. For that interval the protection device conducts with the whole boosted gate voltage (up to 2.77 V at tt) less its own small drop across it.

## 3. Fix

The lower NMOS of the pull-down now ends on the bottom plate instead of vss. At the hold edge the bottom plate is still at the input level, so the protection device starts with about the boost (near vdd) across it, and the gate then follows the bottom plate down to vss. The gate still reaches vss in hold, as droop requires (0.7 uV at tt in the switch bench).

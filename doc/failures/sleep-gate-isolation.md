# Sleep: transmission gate too weak to isolate the tail gates

## 1. Run

The first sleep design isolated each core's tail gates (ng) from nbias with a transmission gate of minimum nfet_01v8 and pfet_01v8 (W 0.42 um, L 0.15 um), driven by the sequencer's iso and its inverse. The pair's sleep wake bench (iq_sleep_wake, on the schematics, T_wake 600 ns, in its first form with the sleep starting at 1 us) read 1.8 uV, 46.3 uV, 65.1 mV and 0.8 uV at tt, ss_hot, ss_cold and ff. In the always-awake copy of the pair, ng stood 135 mV above nbias with the gate closed, and drifted by 0.12 V over 4 us.

## 2. Cause

At ss_cold nbias sits near 0.78 V on a 1.62 V supply. Both devices of the gate then have less than 0.85 V of gate drive against a threshold near 0.75 V with body effect, and the gate's on-resistance, from an operating point with 1 mV across it, is 5.8 Mohm. With the tails' 1 pF on ng that is a time constant of several microseconds, so ng never followed nbias.

## 3. Fix

The gate is one nfet_01v8_lvt, W 1 um and L 0.15 um, with vdd on its gate. Its on-resistance at ss_cold with nbias at 0.8 V is 28 kohm, 28 ns on ng. The switch carries no DC current, so the pfet is not needed, and the inverter of iso went with it. The same bench then read 7.1 mV at ss_cold, and the rest of that error came from the bench itself (note sleep-wake-bench-start).

# Sleep wake bench: bias not settled before the first sleep

## 1. Run

The first sleep wake benches put sleep high 1 us after the start, with the clock at 1 MS/s and both hold nodes starting from 0 V. At ss_cold the pair's bench read 65.1 mV (with the first isolation gate) and 7.1 mV (with the lvt switch) against the always-awake copy, while tt, ss_hot and ff read under 50 uV.

## 2. Cause

The first track phase charges both hold nodes from 0 V to the input, and the tails' gate-drain capacitance lifts nbias to 0.88 V. Only the diode through the bias block's power-down switch (an nfet with nbias near 0.8 V on its source, weak at ss_cold) brings nbias back, which took about 3.5 us. The sleeping copy isolated its tail gates at 1 us and kept that charge, and the always-awake copy kept settling, so the two were compared at different operating points.

## 3. Fix

Both sleep wake benches now run six awake cycles before the first sleep, so the sleep starts at 7.0 us with nbias settled. On the schematics the pair then read 20.1 uV at ss_cold and 49.1 uV at ss_hot. The other sleep benches start their sleep at 6.6 us for the same reason.

# CROSH crossings record

## 1. Run

Each block's shortest bench, and the pair's sine, skew and power-down benches, were run once outside CI at the crossings of the specification's ranges, by `make crossings` (`signoff run crossings/crossings.toml`) on the tree of commit 8723f8c. The block benches are clock, switch, pedestal, step, noise and powerdown. Every leaf block (crosh_clkgen, crosh_bootsw, crosh_core and crosh_bias) is simulated as extracted from its drawn layout, and the benches of the whole circuit and of the pair simulate the drawn macros crosh_th and crosh_iq as Magic extracts them, flat and for capacitance only. The switches' extractions carry the kit's p-well junction and the pair's the capacitance of its clock trunk, as in the sign-off. Each crossing takes ss or ff transistors against both the high and the low resistor and capacitor corners, at 1.62 V and 1.98 V and at -40 C and 85 C. The crossing names give the transistor corner, the passive corner, the supply and the temperature end. The pair's benches had not been run at the crossings before.

The run ended SIGNOFF FAIL, on the row switch_gate_lead alone. Every other row was met at every crossing.

## 2. Results

The first table gives the settling and noise rows of the specification and the switch's rows at each crossing. The tables were printed from the run's values.csv by `python3 crossings/tables.py`.

| Crossing | Settling (mV) | Noise (uV) | R_on (ohm) | Stress margin (mV) | Pedestal (mV) | Gate lead (mV) |
|---|---|---|---|---|---|---|
| ss_high_1v62_cold | 0.22 | 125.6 | 177 | 11.9 | 0.58 | -716 |
| ss_high_1v62_hot | 0.34 | 152.9 | 248 | 51.8 | 0.53 | -792 |
| ss_high_1v98_cold | 0.22 | 125.6 | 138 | 44.3 | 0.52 | -1038 |
| ss_high_1v98_hot | 0.34 | 152.8 | 199 | 41.3 | 0.49 | -1086 |
| ss_low_1v62_cold | 0.01 | 137.1 | 184 | 53.9 | 0.78 | -680 |
| ss_low_1v62_hot | 0.00 | 167.3 | 262 | 51.2 | 0.70 | -738 |
| ss_low_1v98_cold | 0.01 | 137.0 | 143 | 43.9 | 0.69 | -979 |
| ss_low_1v98_hot | 0.00 | 167.2 | 215 | 40.4 | 0.62 | -962 |
| ff_high_1v62_cold | 0.23 | 126.6 | 136 | 52.5 | 0.61 | -782 |
| ff_high_1v62_hot | 0.35 | 154.0 | 241 | 52.2 | 0.53 | -818 |
| ff_high_1v98_cold | 0.23 | 126.5 | 106 | 42.8 | 0.53 | -1092 |
| ff_high_1v98_hot | 0.35 | 153.9 | 200 | 43.0 | 0.47 | -1091 |
| ff_low_1v62_cold | 0.01 | 138.0 | 142 | 52.1 | 0.83 | -740 |
| ff_low_1v62_hot | 0.00 | 168.3 | 259 | 51.3 | 0.69 | -745 |
| ff_low_1v98_cold | 0.01 | 137.9 | 114 | 42.4 | 0.69 | -987 |
| ff_low_1v98_hot | 0.00 | 168.2 | 231 | 41.5 | 0.56 | -864 |

The second table gives the clock generator's rows and those of the power-down bench.

| Crossing | Gap (ns) | Larger gap (ns) | ibias margin (mV) | Wake error (mV) |
|---|---|---|---|---|
| ss_high_1v62_cold | 2.12 | 2.14 | 858 | 3.2e-05 |
| ss_high_1v62_hot | 2.17 | 2.17 | 778 | 8.6e-09 |
| ss_high_1v98_cold | 1.23 | 1.23 | 858 | 7.9e-06 |
| ss_high_1v98_hot | 1.48 | 1.49 | 778 | 7.7e-06 |
| ss_low_1v62_cold | 2.12 | 2.14 | 834 | 1.0e-05 |
| ss_low_1v62_hot | 2.17 | 2.17 | 753 | 5.1e-07 |
| ss_low_1v98_cold | 1.23 | 1.24 | 834 | 1.5e-06 |
| ss_low_1v98_hot | 1.48 | 1.49 | 753 | 6.0e-06 |
| ff_high_1v62_cold | 1.54 | 1.55 | 826 | 3.8e-05 |
| ff_high_1v62_hot | 1.50 | 1.50 | 746 | 2.1e-08 |
| ff_high_1v98_cold | 0.94 | 0.94 | 826 | 2.9e-07 |
| ff_high_1v98_hot | 1.04 | 1.05 | 746 | 1.4e-07 |
| ff_low_1v62_cold | 1.54 | 1.55 | 802 | 2.3e-05 |
| ff_low_1v62_hot | 1.50 | 1.50 | 720 | 2.5e-06 |
| ff_low_1v98_cold | 0.94 | 0.95 | 802 | 4.4e-05 |
| ff_low_1v98_hot | 1.04 | 1.05 | 720 | 3.8e-06 |

The third table gives the pair's rows: the SFDR of the worse channel, the I/Q skew at the switch taps, the smaller and the larger gap at the far switches and the fourth held sample after pd falls.

| Crossing | SFDR (dB) | Skew (ps) | Gap (ns) | Larger gap (ns) | Wake error (mV) |
|---|---|---|---|---|---|
| ss_high_1v62_cold | 69.6 | 4.4e-05 | 2.29 | 2.31 | 1.4e-03 |
| ss_high_1v62_hot | 99.4 | 6.7e-05 | 2.30 | 2.31 | 1.7e-04 |
| ss_high_1v98_cold | 71.1 | 4.4e-05 | 1.34 | 1.35 | 1.5e-05 |
| ss_high_1v98_hot | 103.3 | 6.6e-05 | 1.56 | 1.57 | 9.4e-05 |
| ss_low_1v62_cold | 68.7 | 1.9e-05 | 2.30 | 2.32 | 1.2e-04 |
| ss_low_1v62_hot | 66.1 | 3.0e-05 | 2.31 | 2.31 | 1.1e-05 |
| ss_low_1v98_cold | 68.3 | 1.9e-05 | 1.34 | 1.35 | 7.1e-06 |
| ss_low_1v98_hot | 66.0 | 2.9e-05 | 1.56 | 1.57 | 1.4e-05 |
| ff_high_1v62_cold | 88.0 | 4.5e-05 | 1.65 | 1.66 | 7.5e-05 |
| ff_high_1v62_hot | 76.5 | 6.8e-05 | 1.59 | 1.60 | 6.7e-05 |
| ff_high_1v98_cold | 85.5 | 4.4e-05 | 1.01 | 1.02 | 4.6e-05 |
| ff_high_1v98_hot | 76.6 | 6.7e-05 | 1.11 | 1.12 | 8.3e-05 |
| ff_low_1v62_cold | 66.3 | 2.0e-05 | 1.65 | 1.67 | 2.2e-05 |
| ff_low_1v62_hot | 65.4 | 3.0e-05 | 1.59 | 1.60 | 1.3e-05 |
| ff_low_1v98_cold | 66.2 | 1.9e-05 | 1.01 | 1.02 | 1.3e-05 |
| ff_low_1v98_hot | 65.4 | 2.9e-05 | 1.11 | 1.13 | 7.1e-05 |

## 3. Findings

The gate lead misses at every crossing, as it does at the four locked corners. Three designs of the hold edge missed it, and the row stands in signoff/pending as out of reach, with its records in the switch's hold-edge failure note. The differential pedestal that it guards stays under 0.9 mV at every crossing, against 2 mV.

Every other row keeps at least 10 % of its limit. The switch's on-resistance is at most 262 ohm (ss_low_1v62_hot), against 300 ohm, after the boost and kick capacitors grew for the drawn switch (the switch's extracted-crossings failure note). The noise row reads at most 168.3 uV (ff_low_1v62_hot), the smaller gap at least 0.94 ns against 0.5 ns (ff_high_1v98_cold), and the larger gap at most 2.17 ns against 3 ns (ss_low_1v62_hot). On the pair, SFDR is at least 65.4 dB (ff_low_1v62_hot and ff_low_1v98_hot), the gaps at the far switches lie between 1.01 and 2.32 ns, the skew stays under 1e-4 ps, because the two channels' routes mirror each other, and the fourth sample after wake-up is at most 1.4e-3 mV.

The stress row holds a voltage against vdd + 0.1 V, where the bootstrapped switch is meant to put nearly vdd across its devices, so its margin is read in millivolts. Its worst crossing reads 11.9 mV (ss_high_1v62_cold, the same as the locked ss_cold), up from 3.4 mV in the previous release's record. The attempts of the extracted-crossings note bound it: a larger kick capacitor loses the stress row at that crossing, and a smaller one loses the release race at ff with low capacitors.

The record made before the macros were drawn (tree of commit 7c0ad67, with estimated wires between the blocks) differs from this one by at most 0.01 mV of settling and 1e-4 mV of wake error, and its noise, the switch's rows, the gaps and the ibias margin are the same at every crossing.

# CROSH crossings record

## 1. Run

Each block's shortest bench was run once outside CI at the crossings of the specification's ranges, by `make crossings` (`signoff run crossings/crossings.toml`) on the tree of commit a6159b7. The benches are clock, switch, pedestal, step, noise and powerdown. crosh_core is simulated as extracted from its drawn layout, and the other blocks from their schematics. Each crossing takes ss or ff transistors against both the high and the low resistor and capacitor corners, at 1.62 V and 1.98 V and at -40 C and 85 C. The crossing names give the transistor corner, the passive corner, the supply and the temperature end.

The run ended SIGNOFF FAIL, on the row switch_gate_lead alone. Every other row was met at every crossing.

## 2. Results

The first table below gives the rows of the specification's settling and noise limits and the switch's rows at each crossing. The tables were typed out from the run's values.csv.

| Crossing | Settling (mV) | Noise (uV) | R_on (ohm) | Stress margin (mV) | Pedestal (mV) | Gate lead (mV) |
|---|---|---|---|---|---|---|
| ss_high_1v62_cold | 0.23 | 124.9 | 183 | 13.76 | 0.40 | -691 |
| ss_high_1v62_hot | 0.34 | 152.0 | 256 | 22.37 | 0.39 | -765 |
| ss_high_1v98_cold | 0.22 | 124.8 | 141 | 12.44 | 0.37 | -1001 |
| ss_high_1v98_hot | 0.34 | 152.0 | 203 | 3.37 | 0.37 | -1057 |
| ss_low_1v62_cold | 0.01 | 136.3 | 192 | 35.87 | 0.53 | -649 |
| ss_low_1v62_hot | 0.00 | 166.4 | 273 | 28.22 | 0.51 | -705 |
| ss_low_1v98_cold | 0.01 | 136.2 | 147 | 17.96 | 0.49 | -932 |
| ss_low_1v98_hot | 0.00 | 166.3 | 225 | 3.73 | 0.46 | -905 |
| ff_high_1v62_cold | 0.23 | 127.3 | 141 | 29.50 | 0.40 | -745 |
| ff_high_1v62_hot | 0.35 | 154.9 | 248 | 30.19 | 0.38 | -783 |
| ff_high_1v98_cold | 0.23 | 127.3 | 109 | 16.29 | 0.37 | -1068 |
| ff_high_1v98_hot | 0.35 | 154.8 | 204 | 11.15 | 0.35 | -1053 |
| ff_low_1v62_cold | 0.01 | 138.7 | 149 | 23.51 | 0.54 | -694 |
| ff_low_1v62_hot | 0.00 | 169.2 | 275 | 33.11 | 0.49 | -690 |
| ff_low_1v98_cold | 0.01 | 138.6 | 119 | 16.92 | 0.46 | -934 |
| ff_low_1v98_hot | 0.00 | 169.1 | 256 | 3.69 | 0.40 | -757 |

The second table gives the clock generator's and the power-down bench's rows.

|---|---|---|---|---|
| ss_high_1v62_cold | 1.42 | 1.44 | 858 | 3.7e-06 |
| ss_high_1v62_hot | 1.51 | 1.51 | 778 | 1.3e-05 |
| ss_high_1v98_cold | 0.84 | 0.87 | 858 | 3.5e-05 |
| ss_high_1v98_hot | 1.05 | 1.07 | 778 | 5.8e-09 |
| ss_low_1v62_cold | 1.42 | 1.44 | 834 | 3.9e-06 |
| ss_low_1v62_hot | 1.51 | 1.52 | 753 | 5.1e-05 |
| ss_low_1v98_cold | 0.84 | 0.86 | 834 | 6.6e-06 |
| ss_low_1v98_hot | 1.05 | 1.07 | 753 | 1.2e-05 |
| ff_high_1v62_cold | 1.03 | 1.04 | 826 | 6.0e-08 |
| ff_high_1v62_hot | 1.05 | 1.06 | 746 | 2.2e-07 |
| ff_high_1v98_cold | 0.68 | 0.68 | 826 | 7.7e-06 |
| ff_high_1v98_hot | 0.74 | 0.78 | 746 | 1.3e-06 |
| ff_low_1v62_cold | 1.03 | 1.04 | 802 | 1.0e-06 |
| ff_low_1v62_hot | 1.05 | 1.06 | 720 | 7.0e-09 |
| ff_low_1v98_cold | 0.67 | 0.68 | 802 | 7.7e-06 |
| ff_low_1v98_hot | 0.74 | 0.78 | 720 | 1.0e-06 |


## 3. Findings

The gate lead misses at every crossing, as it does at the four locked corners. Three designs of the hold edge missed it, and the row stands in signoff/pending as out of reach, with its records in the switch's hold-edge failure note. The differential pedestal that it guards stays under 0.6 mV at every crossing, against 2 mV.

The noise row keeps at least 15 % margin at every crossing (169.2 uV at ff_low_1v62_hot) after the core was scaled for noise. The switch's on-resistance has 8 % margin at ff_low_1v62_hot (275 ohm against 300), and the stress margin falls to 3.4 mV at ss_high_1v98_hot. Both are the project's own rows, not limits of the specification, and both are met.

# CROSH offset record, 300 samples

## 1. Run

The offset bench was run with 300 fixed-seed mismatch samples at tt by `make offset300` (`signoff sim signoff/crosh.toml offset --corner tt --samples 300`) on the tree of commit 7c0ad67, outside CI. Every leaf block was simulated as extracted from its drawn layout, with R_S as eight 1.41 um strips. The mean and sigma were taken over the offset_mv figure of every sample's log. CI runs the same bench with 30 samples.

## 2. Results

The table below gives the input-referred offset of the run.

| Samples | Mean (mV) | Sigma (mV) | Limit of sigma (mV) |
|---|---|---|---|
| 300 | -0.001 | 2.265 | 4 |

The error budget (`make budget`) gives a sigma of 2.08 mV at tt for the same sizes. The 30-sample run of CI on the same tree read 2.33 mV. The record made before the switch, the bias block and the clock generator were drawn (tree of commit a6159b7, R_S as four 0.69 um strips) gave a mean of -0.340 mV and a sigma of 2.142 mV.

# CROSH offset record, 300 samples

## 1. Run

The offset bench was run with 300 fixed-seed mismatch samples at tt by `make offset300` (`signoff sim signoff/crosh.toml offset --corner tt --samples 300`) on the tree of commit a6159b7, outside CI. crosh_core was simulated as extracted from its drawn layout and the other blocks from their schematics. The mean and sigma were taken over the offset_mv figure of every sample's log. CI runs the same bench with 30 samples.

## 2. Results

The table below gives the input-referred offset of the run.

| Samples | Mean (mV) | Sigma (mV) | Limit of sigma (mV) |
|---|---|---|---|
| 300 | -0.340 | 2.142 | 4 |

The error budget (`make budget`) gives a sigma of 2.08 mV at tt for the same sizes.

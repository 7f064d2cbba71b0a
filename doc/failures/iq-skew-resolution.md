# Pair skew read in whole picoseconds

## 1. Run

The first skew bench of the pair took each switch gate's falling edge with `meas tran ... when`, as an absolute time, and printed the difference of the I and Q edges. With the Q routes made four times as long (`signoff sim signoff/crosh.toml iq_skew`, tt, ff and ss_cold, every leaf block extracted), it printed 34, 17 and 43.5 ps, and the within-channel delays -13, -10 and -22 ps, every one a multiple of 0.5 ps.

## 2. Cause

meas keeps seven significant digits of the time it returns. An edge near 2.6 us is then known to about 1 ps, so the difference of two edges is quantized to 1 ps, and a skew row of 10 ps would be read with a tenth of its limit as rounding.

## 3. Fix

Each delay is taken as one `meas tran ... trig ... targ` difference between two gates, which meas returns with seven digits of the delay itself. The same case then read 43.77 ps at ss_cold, and the nominal pair reads 0.09 to 0.32 ps over the four corners. The mismatch bench takes its skew the same way.

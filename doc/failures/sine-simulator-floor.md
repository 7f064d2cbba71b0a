# Sine bench: simulator error read as distortion

## 1. Run

After the switch was resized to W = 5 um, the sign-off run at reltol 1e-4 printed sfdr_db = 65.96 at tt and 61.36 at ss_cold, with the worst spur on the third harmonic (bin 61), against 74.3 at tt before the change. The power-down bench read a fourth-sample error of 0.087 mV at tt with a constant input, where every held sample should be the same. Every figure in this note is from the schematic, simulated in ngspice.

## 2. Cause

At reltol 1e-4 ngspice accepts an error of about 0.1 mV on nodes near 1 V. A spur at -66 dBc of the 170 mV held amplitude is 85 uV, so the figure measured the simulator's error rather than the circuit. The same deck at tt, run outside sign-off at three tolerances, gave the following.

| reltol | sfdr_db | Run time (s) |
|---|---|---|
| 1e-4 | 65.96 | 95 |
| 1e-5 | 72.08 | 110 |
| 1e-6 | 72.73 | 164 |

## 3. Fix

The sine bench runs at reltol 1e-6, where the figure has settled within 0.7 dB of the 1e-5 run and the run stays well under six minutes. The step, droop, offset and power-down benches, whose figures are tenths of a millivolt, run at 1e-5.

# Noise bench integration

## 1. Run

The first two versions of the noise bench at tt (`signoff sim signoff/crosh.toml noise --corner tt`) printed input_noise_uv = 30625 and then 13521, against an expected figure near 170. Every figure in this note is from the schematic, simulated in ngspice.

## 2. Cause

The first version used inoise_total, the integral of the input-referred density. Past the output pole near 1.6 MHz the gain falls with the output noise, so that density stays flat up to 100 MHz and the integral counts noise that the output never shows. The second version integrated the output noise but treated onoise_total as a power. ngspice gives the integrated totals in V rms.

## 3. Fix

The bench now squares onoise_total and divides it by the square of the DC differential gain from the tf analysis. The same run then printed input_noise_uv = 173.56, with buffer_noise_uv = 161.44 and ktc_noise_uv = 63.705.

# Macros: planted faults that no longer built

## 1. Run

With both macros drawn and every fault of signoff/crosh.toml given the build `make layout extracted`, the first `signoff run signoff/crosh.toml` caught one of four faults. The other three stopped in their builds, which counts as no catch.

| Fault | Where the build stopped |
|---|---|
| bias_diode_wide | layout/crosh_iq.py: "trunk lengths differ from the netlist", 118.67 and 119.27 um drawn against 100.67 and 101.27 um |
| pd_switch_in_ibias | extraction of crosh_th: "port ibias also has 3 nfet_01v8 gate, 3 nfet_01v8 source/drain; unmatched nets of the schematic: nbias" |
| iq_q_far_clock | layout/wiring.py: "a metal resistor between trk and trk_nq_fold0 is on no clock route" |

## 2. Cause

- bias_diode_wide makes the bias block 36 um taller. The pair centres the bias block between its cores, so the cores, the switches and the trunk taps move out, and the drawn trunk no longer has the lengths that the pair's netlist fixes.
- pd_switch_in_ibias rewires the bias block so that the nbias bus reaches past the ibias pin. crosh_th raised ibias from its pin on metal 3, the layer of the bias block's buses, so the riser crossed the nbias bus and shorted the two.
- The wiring report took a clock route as resistors from the junction to a switch tap, and the fault's folded legs end at fold nodes of their own.

## 3. Fix

- bias_diode_wide builds `make build/extracted/crosh_th_wells.spice`, which redraws the leaves and the single channel that the model's row reads. The pair is left as it was drawn, because it can't be drawn around a bias block that size with the trunk of its netlist.
- crosh_th raises ibias on metal 4, above the bias block's buses.
- layout/wiring.py takes a route through nodes named after its tap (trk_nq_fold0), with a test.

The faults-only run that followed (`signoff run signoff/crosh.toml --only faults`, on the tree of commit 32daecb with the ibias riser, the wiring report and the bias_diode_wide build of the next commit applied) caught all four: rs_quarter_length at 41.25 dB on sfdr_typical, pd_switch_in_ibias at -89,861 to -46,210 mV on powerdown_ibias, bias_diode_wide at 43.24 dB on model_sfdr and iq_q_far_clock at 5.51 to 18.34 ps on iq_skew (three corners of four outside the limit).

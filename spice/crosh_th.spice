* ------------------------------------------------------------------------------
* crosh_th.spice   Track-and-hold top, blocks and inter-block wiring
* ------------------------------------------------------------------------------

.subckt crosh_th vinp vinn voutp voutn clk pd ibias vdd vss

* clock phases
Xclkgen       clk pd trk hld vdd vss                    crosh_clkgen

* input switches, one cell for both sides
Xswitch_p     vinp holdp trk hld vdd vss                crosh_bootsw
Xswitch_n     vinn holdn trk hld vdd vss                crosh_bootsw

* buffer and hold capacitors
Xcore         holdp holdn voutp voutn nbias vdd vss     crosh_core
Xbias         ibias pd nbias vdd vss                    crosh_bias

* estimated wire loads, 0.15 fF/um of metal 2
Cwire_holdp   holdp   vss   8f      $ 50 um, switch to core
Cwire_holdn   holdn   vss   8f      $ 50 um, switch to core
Cwire_voutp   voutp   vss   8f      $ 50 um, core to pin
Cwire_voutn   voutn   vss   8f      $ 50 um, core to pin
Cwire_trk     trk     vss   15f     $ 100 um, clock generator to both switches
Cwire_hld     hld     vss   15f     $ 100 um, clock generator to both switches
Cwire_nbias   nbias   vss   8f      $ 50 um, bias to tails

.ends crosh_th

* ------------------------------------------------------------------------------
* crosh_th.spice   Track-and-hold top, blocks and their nets
* ------------------------------------------------------------------------------

.subckt crosh_th vinp vinn voutp voutn clk pd sleep ibias vdd vss

* clock phases
Xclkgen       clk pd trk hld vdd vss                    crosh_clkgen

* input switches, one cell for both sides
Xswitch_p     vinp holdp trk hld vdd vss                crosh_bootsw
Xswitch_n     vinn holdn trk hld vdd vss                crosh_bootsw

* buffer and hold capacitors
Xcore         holdp holdn voutp voutn nbias sleep vdd vss crosh_core
Xbias         ibias pd nbias vdd vss                    crosh_bias

.ends crosh_th

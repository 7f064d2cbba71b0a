// -----------------------------------------------------------------------------
// crosh_th.v   Track-and-hold macro, ports only
// -----------------------------------------------------------------------------

// Analog macro: the ports of the drawn cell in its LEF order, for placement and
// connectivity. It has no behaviour.
(* blackbox *)
module crosh_th (
    input  wire vinp,
    input  wire vinn,
    output wire voutp,
    output wire voutn,
    input  wire clk,
    input  wire pd,
    input  wire sleep,
    input  wire ibias
`ifdef USE_POWER_PINS
   ,inout  wire vdd,
    inout  wire vss
`endif
);
endmodule

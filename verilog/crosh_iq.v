// -----------------------------------------------------------------------------
// crosh_iq.v   I/Q track-and-hold macro, ports only
// -----------------------------------------------------------------------------

// Analog macro: the ports of the drawn cell in its LEF order, for placement and
// connectivity. It has no behaviour.
(* blackbox *)
module crosh_iq (
    input  wire vinp_i,
    input  wire vinn_i,
    input  wire vinp_q,
    input  wire vinn_q,
    output wire voutp_i,
    output wire voutn_i,
    output wire voutp_q,
    output wire voutn_q,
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

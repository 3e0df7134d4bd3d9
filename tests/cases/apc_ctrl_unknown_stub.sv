// ------------------------------------------------------------------
// apc_ctrl_unknown_stub.sv  controller stand-in with unknown outputs
// ------------------------------------------------------------------

`timescale 1ns / 1ps

module apc_ctrl (
    input  logic       wclk, rst_n, ben, fired, dec, code_ld, apc_en,
    input  logic [6:0] code_in,
    input  logic       fast,
    input  logic [6:0] eol_th,
    output logic       arm,
    output logic [6:0] code,
    output logic       sat_hi, sat_lo, eol
);
    assign arm    = 1'b0;
    assign code   = {5'd0, 1'bx, 1'bz};
    assign sat_hi = 1'b0;
    assign sat_lo = 1'b1;
    assign eol    = 1'b0;
endmodule

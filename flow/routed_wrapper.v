// ------------------------------------------------------------------
// routed_wrapper.v  routed apc_ctrl in the RTL's port order
// ------------------------------------------------------------------

`timescale 1ns / 1ps

module apc_ctrl_routed (
    input        wclk,
    input        rst_n,
    input        ben,
    input        fired,
    input        dec,
    input        code_ld,
    input        apc_en,
    input  [6:0] code_in,
    input        fast,
    input  [6:0] eol_th,
    output       arm,
    output [6:0] code,
    output       sat_hi,
    output       sat_lo,
    output       eol
);

    apc_ctrl routed (
        .wclk    (wclk),
        .rst_n   (rst_n),
        .ben     (ben),
        .fired   (fired),
        .dec     (dec),
        .code_ld (code_ld),
        .apc_en  (apc_en),
        .code_in (code_in),
        .fast    (fast),
        .eol_th  (eol_th),
        .arm     (arm),
        .code    (code),
        .sat_hi  (sat_hi),
        .sat_lo  (sat_lo),
        .eol     (eol)
    );

endmodule

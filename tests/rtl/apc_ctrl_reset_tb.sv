// ------------------------------------------------------------------
// apc_ctrl_reset_tb.sv  outputs known after reset
// ------------------------------------------------------------------

`timescale 1ns / 1ps

module apc_ctrl_reset_tb;

`include "apc_ctrl_harness.svh"

task automatic check_known(input string when);
    // reduction XOR is X when any bit is X or Z
    check((^{arm, code, sat_hi, sat_lo, eol}) !== 1'bx, {"outputs known ", when});
endtask

initial begin
    // inputs known, clock running, reset held from time zero
    words(2);
    check_known("during reset");

    rst_n = 1'b1;
    #0.1;
    check_known("at release");

    for (int i = 0; i < 8; i++) begin
        @(posedge wclk);
        #0.1;
        check_known("in the words after release");
    end
    check(code == 7'd0 && arm == 1'b0 && sat_lo == 1'b1 && sat_hi == 1'b0 && eol == 1'b0,
          "reset values");

    // asynchronous assert with the clock in mid-word
    load_code(7'd90);
    check(code == 7'd90, "load before the second reset");
    #(WORD_NS / 4);
    rst_n = 1'b0;
    #0.1;
    check(code == 7'd0 && sat_lo == 1'b1, "reset asserted without a clock edge");
    words(2);
    rst_n = 1'b1;
    words(4);
    check_known("after the second release");

    // a burst straight after reset
    burst(3, 0, 6);
    check_known("after a burst");
    check(burst_changes == 0, "no change inside a burst");

    finish_test();
end

endmodule

// ------------------------------------------------------------------
// apc_ctrl_step_tb.sv  stepping, ties, saturation and discard
// ------------------------------------------------------------------

`timescale 1ns / 1ps

module apc_ctrl_step_tb;

`include "apc_ctrl_harness.svh"

initial begin
    do_reset();
    check(arm == 1'b0, "ARM low between bursts");

    // one step a burst
    load_code(7'd58);
    check(code == 7'd58, "load");
    burst(0, 10, 6);
    check(code == 7'd59, "below steps up");
    burst(10, 0, 6);
    check(code == 7'd58, "above steps down");
    burst(5, 5, 6);
    check(code == 7'd58, "tie holds");
    burst(0, 0, 6);
    check(code == 7'd58, "no decision holds");
    burst(1, 0, 6);
    check(code == 7'd57, "one decision steps");

    // saturation
    load_code(7'd0);
    check(sat_lo == 1'b1 && sat_hi == 1'b0, "SAT_LO at 0");
    burst(10, 0, 6);
    check(code == 7'd0 && sat_lo == 1'b1, "holds at 0");
    burst(0, 10, 6);
    check(code == 7'd1 && sat_lo == 1'b0, "leaves 0");
    load_code(7'd127);
    check(sat_hi == 1'b1 && sat_lo == 1'b0, "SAT_HI at 127");
    burst(0, 10, 6);
    check(code == 7'd127 && sat_hi == 1'b1, "holds at 127");
    burst(10, 0, 6);
    check(code == 7'd126 && sat_hi == 1'b0, "leaves 127");

    // decisions in the last two words and after BEN falls are discarded
    load_code(7'd58);
    fork
        burst(3, 2, 0);
        begin
            // strobes that arrive after the laser is off
            wait (ben == 1'b0);
            repeat (3) decide(1'b1, 1'b0);
            decide(1'b0, 1'b0);
        end
    join
    check(code == 7'd57, "tail decisions discarded");

    // ARM follows the burst one word late
    @(negedge wclk);
    ben = 1'b1;
    @(posedge wclk);
    @(posedge wclk);
    #0.1;
    check(arm == 1'b0, "ARM low while BEN is synchronised");
    words(3);
    check(arm == 1'b1, "ARM high in the burst");
    ben = 1'b0;
    words(4);
    check(arm == 1'b0, "ARM low after the burst");
    words(4);

    check(burst_changes == 0, "no change inside a burst");
    finish_test();
end

endmodule

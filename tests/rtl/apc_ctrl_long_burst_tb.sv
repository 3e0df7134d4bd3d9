// ------------------------------------------------------------------
// apc_ctrl_long_burst_tb.sv  votes of a burst filling a frame
// ------------------------------------------------------------------

`timescale 1ns / 1ps

module apc_ctrl_long_burst_tb;

`include "apc_ctrl_harness.svh"

initial begin
    do_reset();

    // majority above, minority last
    load_code(7'd64);
    burst(6000, 3700, 6);
    check(code == 7'd63, "6000 above then 3700 below steps down");

    // majority below, minority last
    load_code(7'd64);
    burst(3700, 6000, 6);
    check(code == 7'd65, "3700 above then 6000 below steps up");

    // a full frame of ones, every word strobed
    load_code(7'd64);
    burst(19440, 0, 6);
    check(code == 7'd63, "19440 above steps down");
    check(dut.votes == 0, "votes cleared after the burst");

    check(burst_changes == 0, "no change inside a burst");
    finish_test();
end

endmodule

// ------------------------------------------------------------------
// ctrl_reset_tb.sv  apc_ctrl outputs after reset release
// ------------------------------------------------------------------

`timescale 1ns / 1ps

module ctrl_reset_tb;

localparam real WORD_NS = 6.430864;
localparam int  WORDS   = 16;

logic       wclk = 1'b0, rst_n = 1'b0;
logic       ben = 1'b0, fired = 1'b0, dec = 1'b0, code_ld = 1'b0, apc_en = 1'b1;
logic       fast = 1'b0;
logic [6:0] code_in = 7'd58, eol_th = 7'd64;
logic       arm, sat_hi, sat_lo, eol;
logic [6:0] code;
int         unknowns = 0;

apc_ctrl dut (.*);

always #(WORD_NS / 2) wclk = ~wclk;

// Every output bit that is X or Z at a sample counts once.
task automatic sample();
    logic [10:0] outputs;
    outputs = {arm, code, sat_hi, sat_lo, eol};
    for (int i = 0; i < 11; i++)
        if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknowns++;
endtask

initial begin
    #(3.3 * WORD_NS) rst_n = 1'b1;
    repeat (WORDS) begin
        @(negedge wclk);
        sample();
    end

    // a burst with decisions, then the gap
    ben = 1'b1;
    repeat (WORDS) begin
        @(negedge wclk);
        fired = 1'b1;
        dec = ~dec;
        sample();
    end
    ben = 1'b0;
    fired = 1'b0;
    repeat (WORDS) begin
        @(negedge wclk);
        sample();
    end

    $display("unknowns = %0d", unknowns);
    $finish;
end

endmodule

// ------------------------------------------------------------------
// apc_ctrl_frozen_tb.sv  code frozen while the synchronised BEN is high
// ------------------------------------------------------------------

`timescale 1ns / 1ps

module apc_ctrl_frozen_tb;

`include "apc_ctrl_harness.svh"

localparam logic [6:0] START  = 7'd58;
localparam logic [6:0] LOADED = 7'd100;

// ------------------------------------------------------------------
// Synchronised BEN, two flops as in the controller
// ------------------------------------------------------------------

logic [1:0] ben_sync = 2'b00;

always @(posedge wclk) ben_sync <= {ben_sync[0], ben};

// Every input moves on the falling edge, so the code and ben_sync are
// both settled there. A change of code across a rising edge fails when
// the synchronised BEN is high on either side of that edge.
logic [6:0] code_before;
logic       synced_before = 1'b0;
int         frozen_misses = 0;

always @(negedge wclk) begin
    if (rst_n && code !== code_before && (synced_before || ben_sync[1])) begin
        frozen_misses++;
        $display("FAIL %0t: code %0d -> %0d with the synchronised BEN high",
                 $time, code_before, code);
    end
    code_before   = code;
    synced_before = ben_sync[1];
end

// ------------------------------------------------------------------
// Bursts
// ------------------------------------------------------------------

// A burst of strobed decisions with a preamble of three words and a
// tail of six, so the last decision leaves the pipeline before BEN falls.
task automatic strobed_burst(input int above, input int below);
    ben = 1'b1;
    words(3);
    repeat (above) decide(1'b1, 1'b1);
    repeat (below) decide(1'b1, 1'b0);
    repeat (6)     decide(1'b0, 1'b0);
    @(negedge wclk);
    ben = 1'b0;
endtask

// A burst with no decisions and a load raised in word `word`
task automatic loaded_burst(input int word, input logic [6:0] value);
    ben = 1'b1;
    fork
        words(12);
        begin
            words(word);
            code_in = value;
            code_ld = 1'b1;
            words(3);
            code_ld = 1'b0;
            code_in = 7'd3;
        end
    join
    @(negedge wclk);
    ben = 1'b0;
endtask

initial begin
    do_reset();

    // steps across gaps of one to three words
    for (int gap = 1; gap <= 3; gap++) begin
        load_code(START);
        strobed_burst(0, 10);
        words(gap);
        strobed_burst(0, 10);
        words(8);
        check(code == (gap == 1 ? START + 1 : START + 2),
              $sformatf("two bursts below across a gap of %0d words", gap));
    end

    // a one-word gap merges the votes of both bursts
    load_code(START);
    strobed_burst(10, 0);
    strobed_burst(0, 3);
    words(8);
    check(code == START - 1, "votes merge across a one-word gap");

    // loads in the first four words of a burst after a short gap
    for (int gap = 1; gap <= 3; gap++) begin
        for (int word = 0; word < 4; word++) begin
            load_code(START);
            strobed_burst(0, 10);
            words(gap);
            loaded_burst(word, LOADED);
            words(8);
            check(code == LOADED,
                  $sformatf("load in word %0d after a gap of %0d words", word, gap));
        end
    end

    check(frozen_misses == 0, "code frozen while the synchronised BEN is high");
    check(burst_changes == 0, "no change inside a burst");
    finish_test();
end

endmodule

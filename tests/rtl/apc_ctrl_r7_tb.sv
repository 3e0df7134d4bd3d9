// ------------------------------------------------------------------
// apc_ctrl_r7_tb.sv  code load and enable against burst timing
// ------------------------------------------------------------------

`timescale 1ns / 1ps

module apc_ctrl_r7_tb;

`include "apc_ctrl_harness.svh"

localparam logic [6:0] START  = 7'd58;   // 0111010
localparam logic [6:0] STEP   = 7'd57;   // 0111001
localparam logic [6:0] LOADED = 7'd100;  // 1100100, differs in most bits

logic [6:0] seen [$];

always @(code) seen.push_back(code);

task automatic check_sequence(input string what);
    bit ok = 1'b1;
    int order = 0;
    foreach (seen[i]) begin
        if (seen[i] == START && order == 0) order = 0;
        else if (seen[i] == STEP && order <= 1) order = 1;
        else if (seen[i] == LOADED) order = 2;
        else ok = 1'b0;
    end
    check(ok && code == LOADED, what);
    if (!ok || code != LOADED) begin
        $write("    codes seen:");
        foreach (seen[i]) $write(" %0d", seen[i]);
        $write("\n");
    end
endtask

initial begin
    do_reset();

    // load in mid-burst waits for the end of the burst
    load_code(START);
    seen.delete();
    fork
        burst(20, 0, 6);
        begin
            words(10);
            code_in = LOADED;
            code_ld = 1'b1;
            words(3);
            code_ld = 1'b0;
            code_in = 7'd5;
        end
    join
    check(code == LOADED, "mid-burst load applied after the burst");
    check_sequence("mid-burst load never splits the code");

    // a load sweeping across the end-of-burst edge
    for (int offset = -21; offset <= 21; offset++) begin
        load_code(START);
        seen.delete();
        @(negedge wclk);
        ben = 1'b1;
        words(3);
        repeat (10) decide(1'b1, 1'b1);
        decide(1'b0, 1'b0);
        fork
            begin
                #(WORD_NS * 5.37);
                ben = 1'b0;
            end
            begin
                #(WORD_NS * 5.37 + offset * WORD_NS / 7.0);
                code_in = LOADED;
                code_ld = 1'b1;
                #(WORD_NS * 3);
                code_ld = 1'b0;
                code_in = 7'd3;
            end
        join
        words(8);
        check_sequence($sformatf("load at %0d/7 word from the end-of-burst edge", offset));
    end

    // a load sweeping across the start of a burst
    for (int offset = -14; offset <= 14; offset++) begin
        load_code(START);
        fork
            begin
                #(WORD_NS * 3.21);
                ben = 1'b1;
                #(WORD_NS * 10);
                ben = 1'b0;
            end
            begin
                #(WORD_NS * 3.21 + offset * WORD_NS / 7.0);
                code_in = LOADED;
                code_ld = 1'b1;
                #(WORD_NS * 3);
                code_ld = 1'b0;
            end
        join
        words(8);
        check(code == LOADED, $sformatf("load at %0d/7 word from the burst start", offset));
    end

    // APC_EN falling in mid-burst still lets this burst step
    load_code(START);
    fork
        burst(10, 0, 6);
        begin
            words(8);
            apc_en = 1'b0;
        end
    join
    check(code == STEP, "enable change waits for the end of the burst");
    burst(10, 0, 6);
    check(code == STEP, "code holds while APC_EN is low");
    apc_en = 1'b1;
    words(4);

    check(burst_changes == 0, "no change inside a burst");
    finish_test();
end

endmodule

// ------------------------------------------------------------------
// apc_ctrl_harness.svh  shared clock, driver and checks
// ------------------------------------------------------------------

// word clock of the 1.244 Gb/s bit clock divided by 8
localparam real WORD_NS = 6.430864;

logic       wclk = 1'b0;
logic       rst_n = 1'b0;
logic       ben = 1'b0, fired = 1'b0, dec = 1'b0;
logic       code_ld = 1'b0, apc_en = 1'b1, fast = 1'b0;
logic [6:0] code_in = 7'd0, eol_th = 7'd127;
logic       arm, sat_hi, sat_lo, eol;
logic [6:0] code;

int passed = 0;
int failed = 0;

apc_ctrl dut (.*);

always #(WORD_NS / 2) wclk = ~wclk;

// ------------------------------------------------------------------
// Checks
// ------------------------------------------------------------------

task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
        failed++;
        $display("FAIL %0t: %s", $time, what);
    end
endtask

task automatic finish_test();
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "apc_ctrl test failed");
    $finish;
endtask

// The code may change only while BEN is low, or in the first word after
// BEN rises, which the synchroniser cannot see yet. The search of fast
// start is the exception, and a testbench of it sets search_allowed.
realtime ben_rise_time = 0;
int      burst_changes = 0;
bit      search_allowed = 1'b0;

always @(posedge ben) ben_rise_time = $realtime;

always @(code) begin
    if (ben === 1'b1 && $realtime - ben_rise_time > WORD_NS && !search_allowed) begin
        burst_changes++;
        $display("FAIL %0t: code changed to %0d inside a burst", $time, code);
    end
end

// ------------------------------------------------------------------
// Drivers, synchronous inputs change on the falling edge
// ------------------------------------------------------------------

task automatic words(input int count);
    repeat (count) @(negedge wclk);
endtask

task automatic do_reset();
    rst_n = 1'b0;
    words(3);
    rst_n = 1'b1;
    words(3);
endtask

task automatic load_code(input logic [6:0] value);
    @(negedge wclk);
    code_in = value;
    code_ld = 1'b1;
    words(4);
    code_ld = 1'b0;
    words(4);
endtask

task automatic decide(input bit strobed, input bit above);
    @(negedge wclk);
    fired = strobed;
    dec   = above;
endtask

// One burst: a word of preamble, then the decisions in order, then a
// tail of words with no strobe before BEN falls.
task automatic burst(input int above_first, input int below_next, input int tail);
    @(negedge wclk);
    ben = 1'b1;
    words(3);
    repeat (above_first) decide(1'b1, 1'b1);
    repeat (below_next)  decide(1'b1, 1'b0);
    repeat (tail)        decide(1'b0, 1'b0);
    decide(1'b0, 1'b0);
    ben = 1'b0;
    words(6);
endtask

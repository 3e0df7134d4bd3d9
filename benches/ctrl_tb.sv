// ------------------------------------------------------------------
// ctrl_tb.sv  self-checking controller testbench around the model
// ------------------------------------------------------------------

`timescale 1ns / 1ps

module ctrl_tb;

localparam real BIT_NS    = 0.803859;
localparam real LAUNCH_NS = 0.100;
localparam int  WORD      = 8;
localparam real LIMIT_NS  = 60000.0;

localparam int  ZEROS     = 0;
localparam int  ONES      = 1;
localparam int  PRBS      = 2;

localparam real UNREACHED_UA = 300.0;
localparam real BELOW_UA     = 2.0;

logic       clk = 1'b0, rst_n = 1'b0;
logic       ben = 1'b0, txd = 1'b0;
logic       code_ld = 1'b0, apc_en = 1'b1;
logic [6:0] code_in = 7'd0;
logic [6:0] code;
logic       sat_hi, sat_lo;

rodapc_model dut (.*);

always #(BIT_NS / 2) clk = ~clk;

// ------------------------------------------------------------------
// Results
// ------------------------------------------------------------------

int failures = 0;

task automatic report(input string name, input bit ok, input string detail);
    if (ok) $display("check %s: pass (%s)", name, detail);
    else begin
        failures++;
        $display("check %s: fail (%s)", name, detail);
    end
endtask

// Icarus's $isunknown reads a concatenation as unknown, so the outputs
// are reduced by XOR instead.
function automatic bit unknown(input logic [8:0] outputs);
    return ^outputs === 1'bx;
endfunction

initial begin
    #(LIMIT_NS);
    $fatal(1, "ctrl_tb: time-out after %0.0f ns", LIMIT_NS);
end

// ------------------------------------------------------------------
// Code changes and strobe enables inside bursts
// ------------------------------------------------------------------

// The synchroniser cannot see BEN in its first word, so a change there
// is allowed. A reset clears the code at any time.
realtime ben_rise = 0.0;
int      burst_changes = 0;
int      arm_rises = 0;

always @(posedge ben) ben_rise = $realtime;

always @(code)
    if (rst_n === 1'b1 && ben === 1'b1 && $realtime - ben_rise > WORD * BIT_NS) begin
        burst_changes++;
        $display("note: code changed to %0d inside a burst at %0.1f ns", code, $realtime);
    end

always @(posedge dut.arm) arm_rises++;

// ------------------------------------------------------------------
// Data
// ------------------------------------------------------------------

logic [6:0] prbs = 7'h7f;

task automatic send(input int count, input bit enable, input int pattern);
    repeat (count) begin
        @(posedge clk);
        #(LAUNCH_NS);
        prbs = {prbs[5:0], prbs[6] ^ prbs[5]};
        ben  = enable;
        txd  = enable && (pattern == ONES || (pattern == PRBS && prbs[0]));
    end
endtask

task automatic gap(input int count);
    send(count, 1'b0, ZEROS);
endtask

task automatic burst(input int count, input int pattern, input int rest);
    send(count, 1'b1, pattern);
    gap(rest);
endtask

// ------------------------------------------------------------------
// Loads and the set-point
// ------------------------------------------------------------------

task automatic load(input logic [6:0] value);
    code_in = value;
    code_ld = 1'b1;
    gap(5 * WORD);
    code_ld = 1'b0;
    gap(3 * WORD);
endtask

// Lowest code whose one-level monitor current reaches the reference
task automatic find_setpoint(input real iref_ua, output int setpoint);
    int low = 0, high = 127, middle;
    while (low < high) begin
        middle = (low + high) / 2;
        load(middle[6:0]);
        #(0.1);
        if (dut.one_ua >= iref_ua) high = middle;
        else                       low  = middle + 1;
    end
    setpoint = low;
endtask

// ------------------------------------------------------------------
// Settling and hold at one reference
// ------------------------------------------------------------------

localparam int SETTLE_LIMIT = 6;
localparam int HOLD_BURSTS  = 6;

task automatic settle_and_hold(input int iref_ua);
    int    setpoint, bursts = 0, worst = 0, distance, previous;
    bit    stepped = 0, ok, seen_x = 0;
    string settle = $sformatf("settle_%0d", iref_ua);
    string hold   = $sformatf("hold_%0d", iref_ua);

    dut.iref_ua = iref_ua;
    find_setpoint(iref_ua, setpoint);
    load(setpoint - 4);
    if (code !== setpoint - 4) begin
        report(settle, 0, $sformatf("preset %0d not loaded, code %0d", setpoint - 4, code));
        report(hold, 0, "no settled start");
        return;
    end

    // bursts of 128 PRBS7 bits with 32-bit gaps
    while (!stepped && bursts < SETTLE_LIMIT) begin
        previous = code;
        burst(128, PRBS, 32);
        bursts++;
        if (unknown({code, sat_hi, sat_lo})) seen_x = 1;
        if (code < previous) stepped = 1;
    end
    ok = stepped && !seen_x && previous >= setpoint;
    report(settle, ok, $sformatf("set-point %0d, first step down after %0d bursts from %0d",
                                 setpoint, bursts, previous));

    for (int index = 0; index < HOLD_BURSTS; index++) begin
        burst(128, PRBS, 32);
        if (unknown({code, sat_hi, sat_lo})) seen_x = 1;
        else begin
            distance = code > setpoint ? code - setpoint : setpoint - code;
            if (distance > worst) worst = distance;
        end
    end
    ok = stepped && !seen_x && worst <= 1;
    report(hold, ok, $sformatf("set-point %0d, worst distance %0d codes over %0d bursts",
                               setpoint, worst, HOLD_BURSTS));
endtask

// ------------------------------------------------------------------
// Saturation
// ------------------------------------------------------------------

task automatic saturate(input string name, input real iref_ua, input int start, input int step);
    int  expected;
    bit  ok = 1;
    string seen = "";

    dut.iref_ua = iref_ua;
    load(start[6:0]);
    for (int index = 1; index <= 4; index++) begin
        burst(96, ONES, 32);
        expected = start + step * index;
        expected = expected > 127 ? 127 : expected < 0 ? 0 : expected;
        if (code !== expected) ok = 0;
        seen = {seen, $sformatf(" %0d", code)};
    end
    if (step > 0) ok &= sat_hi === 1'b1 && sat_lo === 1'b0;
    else          ok &= sat_lo === 1'b1 && sat_hi === 1'b0;
    report(name, ok, $sformatf("codes%s, SAT_HI %b, SAT_LO %b", seen, sat_hi, sat_lo));
endtask

// ------------------------------------------------------------------
// CODE_LD and APC_EN raised inside bursts
// ------------------------------------------------------------------

task automatic load_inside_burst();
    int earlier;
    bit ok;

    dut.iref_ua = UNREACHED_UA;
    load(7'd40);
    earlier = burst_changes;
    send(4 * WORD, 1'b1, ONES);
    code_in = 7'd100;
    code_ld = 1'b1;
    send(5 * WORD, 1'b1, ONES);
    code_ld = 1'b0;
    send(3 * WORD, 1'b1, ONES);
    gap(32);
    ok = code === 7'd100 && burst_changes == earlier;
    report("load_between_bursts", ok,
           $sformatf("code %0d after the gap, %0d changes inside the burst",
                     code, burst_changes - earlier));
endtask

task automatic enable_inside_burst();
    int earlier;
    int seen [4];
    bit ok;

    dut.iref_ua = UNREACHED_UA;
    apc_en = 1'b1;
    load(7'd60);
    earlier = burst_changes;

    // enabled at the start, disabled in the middle
    send(6 * WORD, 1'b1, ONES);
    apc_en = 1'b0;
    send(6 * WORD, 1'b1, ONES);
    gap(32);
    seen[0] = code;

    burst(96, ONES, 32);
    seen[1] = code;

    // disabled at the start, enabled in the middle
    send(6 * WORD, 1'b1, ONES);
    apc_en = 1'b1;
    send(6 * WORD, 1'b1, ONES);
    gap(32);
    seen[2] = code;

    burst(96, ONES, 32);
    seen[3] = code;

    ok = seen[0] == 61 && seen[1] == 61 && seen[2] == 61 && seen[3] == 62
         && burst_changes == earlier;
    report("enable_between_bursts", ok,
           $sformatf("codes %0d %0d %0d %0d against 61 61 61 62, %0d changes inside bursts",
                     seen[0], seen[1], seen[2], seen[3], burst_changes - earlier));
endtask

// ------------------------------------------------------------------
// Long burst whose decisions change sign
// ------------------------------------------------------------------

// Every word is strobed. 240 words of one sign are followed by 160 of
// the other, both above the 127 that an 8-bit counter holds.
task automatic long_burst(input string name, input real first_ua, input real second_ua,
                          input int expected);
    dut.iref_ua = first_ua;
    load(7'd64);
    send(240 * WORD, 1'b1, ONES);
    dut.iref_ua = second_ua;
    send(160 * WORD, 1'b1, ONES);
    gap(32);
    report(name, code === expected, $sformatf("code %0d against %0d", code, expected));
endtask

// ------------------------------------------------------------------
// Reset in the middle of a burst
// ------------------------------------------------------------------

// The reset clears APC_EN, which is taken again only in a gap, so the
// burst that the reset falls in takes no step. The next burst steps up.
task automatic reset_inside_burst();
    bit cleared;
    int after_reset;

    dut.iref_ua = BELOW_UA;
    load(7'd64);
    send(60 * WORD, 1'b1, ONES);
    rst_n = 1'b0;
    send(2 * WORD, 1'b1, ONES);
    cleared = code === 7'd0 && sat_lo === 1'b1 && sat_hi === 1'b0 && dut.arm === 1'b0;
    dut.iref_ua = UNREACHED_UA;
    rst_n = 1'b1;
    send(30 * WORD, 1'b1, ONES);
    gap(32);
    after_reset = code;
    burst(96, ONES, 32);
    report("reset_mid_burst", cleared && after_reset == 0 && code === 7'd1,
           $sformatf("cleared %0d, code %0d after the burst and %0d after the next, against 0 and 1",
                     cleared, after_reset, code));
endtask

// ------------------------------------------------------------------
// BEN glitches shorter than a word
// ------------------------------------------------------------------

// Glitches of seven bits start at each bit of the word in turn, so the
// synchroniser samples most of them. Each round is seven words long.
task automatic ben_glitch();
    int earlier;

    dut.iref_ua = BELOW_UA;
    load(7'd64);
    earlier = arm_rises;
    for (int offset = 0; offset < WORD; offset++) begin
        gap(offset);
        send(WORD - 1, 1'b1, ONES);
        gap(6 * WORD + 1 - offset);
    end
    report("ben_glitch", code === 7'd64 && arm_rises == earlier,
           $sformatf("code %0d against 64, %0d rises of ARM", code, arm_rises - earlier));
endtask

// ------------------------------------------------------------------
// Monitor open
// ------------------------------------------------------------------

task automatic monitor_open();
    bit ok = 1;

    dut.iref_ua = 120.0;
    load(7'd118);
    dut.mon_open = 1'b1;
    for (int index = 1; index <= 12; index++) begin
        burst(96, ONES, 32);
        if (code !== (118 + index > 127 ? 127 : 118 + index)) ok = 0;
    end
    dut.mon_open = 1'b0;
    report("mon_open", ok && sat_hi === 1'b1,
           $sformatf("code %0d, SAT_HI %b after 12 bursts", code, sat_hi));
endtask

// ------------------------------------------------------------------
// Sequence
// ------------------------------------------------------------------

initial begin
    gap(4 * WORD);
    rst_n = 1'b1;
    gap(4 * WORD);

    settle_and_hold(60);
    settle_and_hold(120);
    settle_and_hold(180);
    settle_and_hold(240);

    saturate("sat_hi", UNREACHED_UA, 125, 1);
    saturate("sat_lo", BELOW_UA, 2, -1);

    load_inside_burst();
    enable_inside_burst();

    long_burst("long_burst_above_first", BELOW_UA, UNREACHED_UA, 63);
    long_burst("long_burst_below_first", UNREACHED_UA, BELOW_UA, 65);

    reset_inside_burst();
    ben_glitch();
    monitor_open();

    $display("checks done, %0d failed", failures);
    $finish;
end

endmodule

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

logic       clk = 1'b0, rst_n = 1'b1;
logic       ben = 1'b0, txd = 1'b0;
logic       code_ld = 1'b0, apc_en = 1'b1, fast = 1'b0;
logic [6:0] code_in = 7'd0, eol_th = 7'd127;
logic [6:0] code;
logic       sat_hi, sat_lo, eol;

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
function automatic bit unknown(input logic [9:0] outputs);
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
// is allowed. A reset clears the code at any time. Each change is kept,
// for the steps of the search.
realtime ben_rise = 0.0;
int      burst_changes = 0;
int      arm_rises = 0;
int      burst_codes [$];

always @(posedge ben) ben_rise = $realtime;

always @(code)
    if (rst_n === 1'b1 && ben === 1'b1 && $realtime - ben_rise > WORD * BIT_NS) begin
        burst_changes++;
        burst_codes.push_back(code);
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

int setpoints [256];

task automatic settle_and_hold(input int iref_ua);
    int    setpoint, bursts = 0, worst = 0, distance, previous;
    bit    stepped = 0, ok, seen_x = 0;
    string settle = $sformatf("settle_%0d", iref_ua);
    string hold   = $sformatf("hold_%0d", iref_ua);

    dut.iref_ua = iref_ua;
    find_setpoint(iref_ua, setpoint);
    setpoints[iref_ua] = setpoint;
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
        if (unknown({code, sat_hi, sat_lo, eol})) seen_x = 1;
        if (code < previous) stepped = 1;
    end
    ok = stepped && !seen_x && previous >= setpoint;
    report(settle, ok, $sformatf("set-point %0d, first step down after %0d bursts from %0d",
                                 setpoint, bursts, previous));

    for (int index = 0; index < HOLD_BURSTS; index++) begin
        burst(128, PRBS, 32);
        if (unknown({code, sat_hi, sat_lo, eol})) seen_x = 1;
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

// The code reaches 127 in the ninth burst, so the thirteenth is the
// fourth burst run at 127, and raises EOL although the loop never
// stepped down.
task automatic monitor_open();
    bit   ok = 1;
    logic twelfth, thirteenth;

    dut.iref_ua = 120.0;
    eol_th = 7'd127;
    load(7'd118);
    dut.mon_open = 1'b1;
    for (int index = 1; index <= 13; index++) begin
        burst(96, ONES, 32);
        if (code !== (118 + index > 127 ? 127 : 118 + index)) ok = 0;
        if (index == 12) twelfth = eol;
        if (index == 13) thirteenth = eol;
    end
    dut.mon_open = 1'b0;
    report("mon_open", ok && sat_hi === 1'b1,
           $sformatf("code %0d, SAT_HI %b after 13 bursts", code, sat_hi));
    report("eol_mon_open", twelfth === 1'b0 && thirteenth === 1'b1,
           $sformatf("EOL %b after the twelfth burst and %b after the thirteenth, against 0 and 1",
                     twelfth, thirteenth));
endtask

// ------------------------------------------------------------------
// End-of-life alarm
// ------------------------------------------------------------------

// Bursts of ones with every decision below step the code up, and with
// every decision above step it down. A burst of zeros takes no decision
// and holds the code.
localparam int EOL_TH = 100;

task automatic step_up();
    dut.iref_ua = UNREACHED_UA;
    burst(96, ONES, 32);
endtask

task automatic step_down();
    dut.iref_ua = BELOW_UA;
    burst(96, ONES, 32);
endtask

task automatic hold_code();
    burst(32, ZEROS, 32);
endtask

// Each burst counts by the code it ran at, before its own step.
task automatic alarm();
    bit    raised = 0, third, fourth, ok;
    string seen = "";

    eol_th = EOL_TH[6:0];

    // A load clears the settled state, so the climb after it counts for
    // nothing even after a step down before the load.
    load(7'd100);
    step_down();
    load(7'd98);
    repeat (6) begin
        step_up();
        seen = {seen, $sformatf(" %0d", code)};
        if (eol !== 1'b0) raised = 1;
    end
    report("eol_after_load", !raised && code === 7'd104,
           $sformatf("codes%s, EOL %0s", seen, raised ? "raised" : "low"));

    // the burst of the first step down is not counted, the next four are
    step_down();
    step_up();
    step_down();
    step_up();
    third = eol;
    step_down();
    fourth = eol;
    report("eol_fourth", third === 1'b0 && fourth === 1'b1 && code === 7'd103,
           $sformatf("EOL %b after the third burst at or above %0d and %b after the fourth, code %0d",
                     third, eol_th, fourth, code));

    // down to EOL_TH - 2, then held there
    repeat (5) step_down();
    hold_code();
    hold_code();
    hold_code();
    third = eol;
    hold_code();
    fourth = eol;
    report("eol_release", third === 1'b1 && fourth === 1'b0 && code === 7'd98,
           $sformatf("EOL %b after the third burst at %0d and %b after the fourth, code %0d",
                     third, code, fourth, code));

    // dither between EOL_TH - 1 and EOL_TH
    ok = 1;
    seen = "";
    step_up();
    repeat (4) begin
        step_up();
        seen = {seen, $sformatf(" %0d", code)};
        if (eol !== 1'b0) ok = 0;
        step_down();
        seen = {seen, $sformatf(" %0d", code)};
        if (eol !== 1'b0) ok = 0;
    end
    report("eol_dither", ok && code === 7'd99,
           $sformatf("codes%s, EOL %0s", seen, ok ? "low" : "raised"));
endtask

// EOL is left high by the open monitor, and a reset clears it.
task automatic alarm_reset();
    logic held, cleared, released;

    held = eol;
    rst_n = 1'b0;
    gap(2 * WORD);
    cleared = eol;
    rst_n = 1'b1;
    gap(4 * WORD);
    hold_code();
    released = eol;
    report("eol_reset", held === 1'b1 && cleared === 1'b0 && released === 1'b0,
           $sformatf("EOL %b before the reset, %b during it and %b after it", held, cleared, released));
endtask

// ------------------------------------------------------------------
// Fast start
// ------------------------------------------------------------------

localparam int SEARCH_BITS = 1024;

// The search runs in the first burst after a load with FAST high, from
// mid-scale whatever the load, and the loop then steps once a burst.
task automatic fast_start(input string name, input int iref_ua, input int start,
                          input bit steps);
    int setpoint, distance, worst = 0;
    int sizes [6];
    int count = 0;
    bit ok;
    string seen = "", codes = "";

    setpoint = setpoints[iref_ua];
    dut.iref_ua = iref_ua;
    fast = 1'b1;
    load(start[6:0]);
    burst_codes.delete();
    burst(SEARCH_BITS, PRBS, 32);
    count = burst_codes.size();
    for (int index = 0; index < count; index++) begin
        if (index < 6) sizes[index] = burst_codes[index] - (index == 0 ? 64 : burst_codes[index - 1]);
        seen = {seen, $sformatf(" %0d", burst_codes[index])};
    end
    for (int index = 0; index < 3; index++) begin
        if (index > 0) burst(128, PRBS, 32);
        codes = {codes, $sformatf(" %0d", code)};
        distance = code > setpoint ? code - setpoint : setpoint - code;
        if (distance > worst) worst = distance;
    end
    fast = 1'b0;
    report(name, worst <= 1 && !unknown({code, sat_hi, sat_lo, eol}),
           $sformatf("set-point %0d, codes%s after the search and two bursts", setpoint, codes));

    if (!steps) return;
    ok = count == 6;
    for (int index = 0; index < 6 && ok; index++)
        if ((sizes[index] > 0 ? sizes[index] : -sizes[index]) != 32 >> index) ok = 0;
    report("fast_six_steps", ok,
           $sformatf("codes inside the search burst, from 64:%s", seen));
endtask

// With FAST low a load is taken as it is and no code changes inside the
// burst, long as it is.
task automatic fast_low();
    int earlier;

    dut.iref_ua = 240.0;
    fast = 1'b0;
    load(7'd10);
    earlier = burst_changes;
    burst(SEARCH_BITS / 4, PRBS, 32);
    report("fast_low_frozen", burst_changes == earlier && code === 7'd11,
           $sformatf("%0d changes inside the burst, code %0d after it against 11",
                     burst_changes - earlier, code));
endtask

// ------------------------------------------------------------------
// Sequence
// ------------------------------------------------------------------

// The model holds WCLK low in reset, so the controller is reset by the
// falling edge of RST_N, which must come after time zero to be seen.
initial begin
    #(0.01);
    rst_n = 1'b0;
    gap(4 * WORD);
    rst_n = 1'b1;
    gap(4 * WORD);

    settle_and_hold(60);
    settle_and_hold(120);
    settle_and_hold(180);
    settle_and_hold(240);

    saturate("sat_hi", UNREACHED_UA, 125, 1);
    saturate("sat_lo", BELOW_UA, 2, -1);

    fast_start("fast_from_0", 240, 0, 1);
    fast_start("fast_from_127", 60, 127, 0);
    fast_low();

    load_inside_burst();
    enable_inside_burst();

    long_burst("long_burst_above_first", BELOW_UA, UNREACHED_UA, 63);
    long_burst("long_burst_below_first", UNREACHED_UA, BELOW_UA, 65);

    reset_inside_burst();
    ben_glitch();
    alarm();
    monitor_open();
    alarm_reset();

    $display("checks done, %0d failed", failures);
    $finish;
end

endmodule

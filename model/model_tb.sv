// ------------------------------------------------------------------
// model_tb.sv  burst, threshold and trace runs of the model
// ------------------------------------------------------------------

`timescale 1ns / 1ps

module model_tb;

    localparam real BIT_NS     = 0.803858;
    localparam real LAUNCH_NS  = 0.1;
    localparam int  BURST_BITS = 128;
    localparam int  GAP_BITS   = 32;
    localparam int  LEAD_BITS  = 64;
    localparam int  SETTLE_BITS = 24;
    localparam int  STEPS      = 18;

    logic       clk = 1'b0, rst_n = 1'b1, ben = 1'b0, txd = 1'b0;
    logic       code_ld = 1'b0, apc_en = 1'b0, fast = 1'b0;
    logic [6:0] code_in = '0, eol_th = 7'd127;
    logic [6:0] code;
    logic       sat_hi, sat_lo, eol;

    rodapc_model dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .ben     (ben),
        .txd     (txd),
        .code_ld (code_ld),
        .apc_en  (apc_en),
        .code_in (code_in),
        .fast    (fast),
        .eol_th  (eol_th),
        .code    (code),
        .sat_hi  (sat_hi),
        .sat_lo  (sat_lo),
        .eol     (eol)
    );

    always #(BIT_NS / 2) clk = ~clk;

    // The model holds WCLK low in reset, so the controller is reset by the
    // falling edge of RST_N, which must come after time zero to be seen.
    initial #0.01 rst_n = 1'b0;

    // ------------------------------------------------------------------
    // Bit timing
    // ------------------------------------------------------------------

    // Wait for the next launch, 100 ps after a rising clock edge. The
    // model's phase has then moved to that of the bit being launched.
    task automatic launch();
        @(posedge clk);
        #(LAUNCH_NS);
    endtask

    task automatic send(input logic data, input logic enable);
        launch();
        txd = data;
        ben = enable;
    endtask

    // PRBS7, x^7 + x^6 + 1, as measure/stimulus.py draws it
    logic [6:0] prbs_state = 7'h7f;

    function automatic logic prbs_next();
        logic out = prbs_state[6];
        prbs_state = {prbs_state[5:0], prbs_state[6] ^ prbs_state[5]};
        return out;
    endfunction

    // ------------------------------------------------------------------
    // Reset and load
    // ------------------------------------------------------------------

    task automatic start(input int preset, input logic enable);
        code_in = preset[6:0];
        apc_en  = enable;
        repeat (4) send(1'b0, 1'b0);
        rst_n = 1'b1;
        repeat (12) send(1'b0, 1'b0);
        code_ld = 1'b1;
        repeat (24) send(1'b0, 1'b0);
        code_ld = 1'b0;
        repeat (LEAD_BITS - 40) send(1'b0, 1'b0);
        if (code != (fast && enable ? 7'd64 : preset[6:0]))
            $fatal(1, "model_tb: the counter holds %0d after a load of %0d", code, preset);
    endtask

    // ------------------------------------------------------------------
    // Closed-loop bursts
    // ------------------------------------------------------------------

    // The sparse pattern has one one in every eight bits and the dense one
    // seven, and both put the word's last bit, the only one that is
    // strobed, at the end of the pattern's ones. A sparse word is 0000 0001
    // and a dense word 0111 1111, so the strobe reads an isolated one
    // against the end of a run of seven.
    // A density of ones in sixteen puts its ones at the ends of the two
    // words, as runs of half the count each, so every word that holds a
    // one is strobed.
    int ones_in_16 = 8;
    bit second_word = 1'b0;

    function automatic logic pattern_bit(input string pattern);
        if (pattern == "prbs7")  return prbs_next();
        if (pattern == "sparse") return dut.phase == 3'd7;
        if (pattern == "dense")  return dut.phase != 3'd0;
        if (pattern == "ones") begin
            if (dut.phase == 3'd0) second_word = !second_word;
            return int'(dut.phase) >= 8 - (second_word ? ones_in_16 / 2 : (ones_in_16 + 1) / 2);
        end
        $fatal(1, "model_tb: unknown pattern %s", pattern);
        return 1'b0;
    endfunction

    // The first burst may be longer, for the search of fast start. The
    // laser's slope moves in equal steps from burst to burst, from 0.3 W/A
    // to slope_end in the last.
    task automatic bursts(input int count, input string pattern, input int length,
                          input int first, input real slope_end);
        int bits;
        for (int burst = 0; burst < count; burst++) begin
            if (count > 1)
                dut.slope_w_a = 0.3 + (slope_end - 0.3) * burst / (count - 1);
            $display("code %0d %0d", burst, code);
            bits = burst == 0 ? first : length;
            for (int index = 0; index < bits; index++) begin
                launch();
                ben = 1'b1;
                txd = pattern_bit(pattern);
                if (index == bits / 2) $display("one %0d %.6f", burst, dut.one_ua);
            end
            $display("votes %0d %0d", burst, dut.controller.votes);
            repeat (GAP_BITS) send(1'b0, 1'b0);
            $display("eol %0d %0d", burst, eol);
        end
        $display("code %0d %0d", count, code);
    endtask

    // ------------------------------------------------------------------
    // Threshold search
    // ------------------------------------------------------------------

    // The pattern of the transistor threshold bench: seven zeros, a run of
    // seven ones read at bit 13, an isolated one read at bit 16 and a one
    // followed by a one read at bit 19.
    localparam int PATTERN_BITS = 22;

    function automatic logic pattern_one(input int index);
        return (index >= 7 && index <= 13) || index == 16 || index == 19 || index == 20;
    endfunction

    task automatic trial(input int read, output logic above);
        int counted;
        repeat (SETTLE_BITS) send(1'b0, 1'b1);
        while (int'(dut.phase) != ((7 - read) & 7)) send(1'b0, 1'b1);
        for (int index = 0; index < PATTERN_BITS; index++) begin
            if (index > 0) send(pattern_one(index), 1'b1);
            else           txd = pattern_one(index);
            if (index == read) counted = dut.holds;
            if (index == read + 2) begin
                if (dut.holds != counted + 1)
                    $fatal(1, "model_tb: bit %0d was not strobed", read);
                above = dut.dec;
            end
        end
    endtask

    task automatic threshold(input int read);
        real  low, high, middle, unit_one;
        real  low_start, high_start;
        logic above;

        wait (dut.arm === 1'b1);
        dut.monitor_gain = 1.0;
        send(1'b0, 1'b1);
        unit_one = dut.one_ua;
        if (unit_one <= 0.0)
            $fatal(1, "model_tb: the one level gives no monitor current");
        low        = 0.6 * dut.iref_ua / unit_one;
        high       = 1.6 * dut.iref_ua / unit_one;
        low_start  = low;
        high_start = high;
        for (int step = 0; step < STEPS; step++) begin
            middle           = (low + high) / 2.0;
            dut.monitor_gain = middle;
            trial(read, above);
            if (above) high = middle;
            else       low  = middle;
        end
        if (low == low_start || high == high_start)
            $fatal(1, "model_tb: the threshold lies outside the bracket");
        $display("threshold_ua %.6f", unit_one * (low + high) / 2.0);
    endtask

    // ------------------------------------------------------------------
    // Waveform trace
    // ------------------------------------------------------------------

    // The trace starts at the word's first bit, so that none of its first
    // seven bits is strobed and the hold node keeps tracking.
    task automatic trace(input string bits);
        wait (dut.arm === 1'b1);
        repeat (SETTLE_BITS) send(1'b0, 1'b1);
        while (dut.phase != 3'd7) send(1'b0, 1'b1);
        for (int index = 0; index < bits.len(); index++) begin
            send(bits[index] == "1", 1'b1);
            $display("launch %0d %.4f", index, $realtime);
            repeat (160) begin
                $display("trace %.4f %.6f %.6f %.6f %.6f", $realtime, dut.laser_ma,
                         dut.mon_ua, dut.vx_ua, dut.hold_ua);
                #0.005;
            end
        end
    endtask

    // ------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------

    initial begin
        string mode, pattern, read, bits;
        int    preset, count, length, first, threshold_code, fast_start;
        real   reference, slope_end;

        if (!$value$plusargs("mode=%s", mode))
            $fatal(1, "model_tb: no +mode given");
        if (!$value$plusargs("iref=%f", reference)) reference = 120.0;
        if (!$value$plusargs("code=%d", preset))
            $fatal(1, "model_tb: no +code given");
        dut.iref_ua = reference;
        if ($value$plusargs("fast=%d", fast_start)) fast = fast_start != 0;
        if ($value$plusargs("eol_th=%d", threshold_code)) begin
            if (threshold_code < 0 || threshold_code > 127)
                $fatal(1, "model_tb: +eol_th must lie from 0 to 127");
            eol_th = threshold_code[6:0];
        end

        if (mode == "bursts") begin
            if (!$value$plusargs("bursts=%d", count))
                $fatal(1, "model_tb: no +bursts given");
            if (!$value$plusargs("pattern=%s", pattern)) pattern = "prbs7";
            if (pattern != "prbs7" && pattern != "sparse" && pattern != "dense" && pattern != "ones")
                $fatal(1, "model_tb: unknown pattern %s", pattern);
            if (!$value$plusargs("length=%d", length)) length = BURST_BITS;
            if ($value$plusargs("ones=%d", ones_in_16) && (ones_in_16 < 1 || ones_in_16 > 16))
                $fatal(1, "model_tb: +ones must lie from 1 to 16");
            if (!$value$plusargs("first=%d", first)) first = length;
            if (!$value$plusargs("slope_end=%f", slope_end)) slope_end = 0.3;
            if (first < 1 || length < 1 || !(slope_end > 0.0))
                $fatal(1, "model_tb: +first, +length and +slope_end must be positive");
            start(preset, 1'b1);
            bursts(count, pattern, length, first, slope_end);
        end else if (mode == "threshold") begin
            if (!$value$plusargs("read=%s", read))
                $fatal(1, "model_tb: no +read given");
            if (read != "isolated" && read != "run" && read != "follow")
                $fatal(1, "model_tb: unknown read %s", read);
            start(preset, 1'b0);
            ben = 1'b1;
            threshold(read == "isolated" ? 16 : read == "run" ? 13 : 19);
        end else if (mode == "trace") begin
            if (!$value$plusargs("bits=%s", bits))
                $fatal(1, "model_tb: no +bits given");
            start(preset, 1'b0);
            ben = 1'b1;
            trace(bits);
        end else begin
            $fatal(1, "model_tb: unknown mode %s", mode);
        end
        $finish;
    end

endmodule

// ------------------------------------------------------------------
// rodapc_model.sv  real-number model of the APC loop
// ------------------------------------------------------------------

`timescale 1ns / 1ps

module rodapc_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       ben,
    input  logic       txd,
    input  logic       code_ld,
    input  logic       apc_en,
    input  logic [6:0] code_in,
    input  logic       fast,
    input  logic [6:0] eol_th,
    output logic [6:0] code,
    output logic       sat_hi,
    output logic       sat_lo,
    output logic       eol
);

    real  iref_ua      = 120.0;
    real  slope_w_a    = 0.3;
    logic mon_open     = 1'b0;
    real  monitor_gain = 1.0;
    real  one_ua;
    logic wclk, fired, dec, arm;
    int   holds        = 0;

    // ------------------------------------------------------------------
    // Laser and photodiode of the specification
    // ------------------------------------------------------------------

    localparam real THRESHOLD_MA = 1.0;
    localparam real RESPONSIVITY = 0.08;
    localparam real STEP_PS      = 5.0;
    localparam real DECIDE_NS    = 1.6;

    // ------------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------------

    localparam int COUNT = 17;
    localparam int UNIT = 0, PREBIAS = 7, LASER_TAU = 8, MON_TAU = 9, VX_TAU = 10,
                   HOLD_TAU = 11, LASER_DELAY = 12, MONITOR_DELAY = 13, LATE = 14,
                   HOLD = 15, OFFSET = 16;

    string names [COUNT] = '{"unit_ua_0", "unit_ua_1", "unit_ua_2", "unit_ua_3",
                             "unit_ua_4", "unit_ua_5", "unit_ua_6", "prebias_ma",
                             "laser_tau_ps", "mon_tau_ps", "vx_tau_ps",
                             "hold_tau_ps", "laser_delay_ps", "monitor_delay_ps", "late_ps",
                             "hold_ps", "offset_ua"};
    real   values [COUNT];
    bit    found  [COUNT];

    real unit_ua [7];
    real prebias_ma, laser_tau_ps, mon_tau_ps, vx_tau_ps, hold_tau_ps;
    real laser_delay_ps, monitor_delay_ps, late_ps, hold_ps, offset_ua;
    real light_delay_ns, zero_delay_ns, late_delay_ns;

    initial begin
        string path, line, name;
        int    fd, index, known;
        real   value;

        if (!$value$plusargs("params=%s", path))
            $fatal(1, "rodapc_model: no +params=FILE given");
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "rodapc_model: cannot open %s", path);

        while (!$feof(fd)) begin
            line = "";
            void'($fgets(line, fd));
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
            if ($sscanf(line, "%s %f", name, value) != 2)
                $fatal(1, "rodapc_model: %s: cannot read line '%s'", path, line);
            known = 0;
            for (index = 0; index < COUNT; index++)
                if (name == names[index]) begin
                    if (found[index])
                        $fatal(1, "rodapc_model: %s: %s given twice", path, name);
                    values[index] = value;
                    found[index]  = 1;
                    known         = 1;
                end
            if (!known)
                $fatal(1, "rodapc_model: %s: unknown name %s", path, name);
        end
        $fclose(fd);

        for (index = 0; index < COUNT; index++)
            if (!found[index])
                $fatal(1, "rodapc_model: %s: no value for %s", path, names[index]);

        for (index = 0; index < 7; index++) begin
            unit_ua[index] = values[UNIT + index];
            if (unit_ua[index] <= 0.0)
                $fatal(1, "rodapc_model: %s: unit_ua_%0d is not positive", path, index);
        end
        prebias_ma   = values[PREBIAS];
        laser_tau_ps = values[LASER_TAU];
        mon_tau_ps   = values[MON_TAU];
        vx_tau_ps    = values[VX_TAU];
        hold_tau_ps    = values[HOLD_TAU];
        laser_delay_ps = values[LASER_DELAY];
        monitor_delay_ps = values[MONITOR_DELAY];
        late_ps        = values[LATE];
        hold_ps        = values[HOLD];
        offset_ua      = values[OFFSET];
        for (index = LASER_TAU; index <= LATE; index++)
            if (values[index] < 0.0)
                $fatal(1, "rodapc_model: %s: %s is negative", path, names[index]);

        // hold_ps is taken from the laser's 50% crossing, which the laser
        // pole puts ln 2 tau after its delayed start. Icarus would turn a
        // negative delay into a huge one, so a hold before the data edge of
        // the following zero is refused.
        light_delay_ns = (laser_delay_ps + monitor_delay_ps) / 1000.0;
        late_delay_ns  = late_ps / 1000.0;
        zero_delay_ns  = (laser_delay_ps + $ln(2.0) * laser_tau_ps + hold_ps) / 1000.0;
        if (zero_delay_ns < 0.0)
            $fatal(1, "rodapc_model: %s: hold_ps puts the hold before its data edge", path);
    end

    // ------------------------------------------------------------------
    // DAC, laser and photodiode
    // ------------------------------------------------------------------

    logic [6:0] dac_code;

    function automatic real dac_ma(input logic [6:0] value);
        real sum = 0.0;
        for (int bit_index = 0; bit_index < 7; bit_index++)
            if (value[bit_index]) sum += unit_ua[bit_index] / 1000.0;
        return sum;
    endfunction

    function automatic real photo_ua(input real laser_ma);
        real light_mw = laser_ma > THRESHOLD_MA ? slope_w_a * (laser_ma - THRESHOLD_MA) : 0.0;
        return monitor_gain * RESPONSIVITY * light_mw * 1000.0;
    endfunction

    // Exact response of a pole to an input that moves linearly from
    // start to stop over a span. A zero time constant passes the input.
    function automatic real pole(input real state, input real start, input real stop,
                                 input real tau_ps, input real span_ps);
        real decay;
        if (tau_ps <= 0.0) return stop;
        decay = $exp(-span_ps / tau_ps);
        return stop + (state - start) * decay - (stop - start) * tau_ps / span_ps * (1.0 - decay);
    endfunction

    // ------------------------------------------------------------------
    // Monitor chain
    // ------------------------------------------------------------------

    real  target_ma = 0.0, laser_ma = 0.0, mon_ua = 0.0, vx_ua = 0.0, hold_ua = 0.0;
    real  last_ns   = 0.0;
    logic holding   = 1'b0;

    // Bring the chain to the present time. Each stage takes the one
    // before it as moving linearly over the span. The span ends at every
    // input event and at the hold, so edges and the hold fall at their
    // own times and not on the step grid.
    function automatic void advance();
        real span_ps = ($realtime - last_ns) * 1000.0;
        real laser_next, mon_next, vx_next;
        if (span_ps <= 0.0) return;
        laser_next = pole(laser_ma, target_ma, target_ma, laser_tau_ps, span_ps);
        mon_next   = mon_open ? pole(mon_ua, 0.0, 0.0, mon_tau_ps, span_ps)
                              : pole(mon_ua, photo_ua(laser_ma), photo_ua(laser_next),
                                     mon_tau_ps, span_ps);
        vx_next    = pole(vx_ua, mon_ua, mon_next, vx_tau_ps, span_ps);
        if (!holding)
            hold_ua = pole(hold_ua, vx_ua, vx_next, hold_tau_ps, span_ps);
        laser_ma = laser_next;
        mon_ua   = mon_next;
        vx_ua    = vx_next;
        last_ns  = $realtime;
    endfunction

    // The laser follows the data laser_delay_ps late, the delay of the
    // predriver and the output stage. The monitor's own delay is added
    // here, because its chain of poles has none, while the hold keeps its
    // time against the laser.
    logic txd_laser = 1'b0;

    always @(txd) txd_laser <= #(light_delay_ns) txd;

    function automatic void retarget();
        advance();
        target_ma = !ben ? 0.0 : prebias_ma + (txd_laser ? dac_ma(dac_code) : 0.0);
        one_ua    = photo_ua(prebias_ma + dac_ma(dac_code));
    endfunction

    // The bit gates of ld_core pass the code whenever BEN is high, so the
    // DAC follows every change, the steps of the search included.
    always @(code) dac_code = code;

    always @(txd_laser or ben or dac_code) retarget();

    initial begin
        #0.001;
        forever begin
            retarget();
            #(STEP_PS / 1000.0);
        end
    end

    // ------------------------------------------------------------------
    // Strobe gating, hold and latch
    // ------------------------------------------------------------------

    logic [2:0] phase;
    logic       strobe_due;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase      <= '0;
            strobe_due <= 1'b0;
            wclk       <= 1'b0;
            fired      <= 1'b0;
            dec        <= 1'b0;
        end else begin
            phase      <= phase + 3'd1;
            wclk       <= (phase >= 3'd3 && phase <= 3'd6);
            strobe_due <= (phase == 3'd7) && txd && arm;
            if (phase == 3'd0) fired <= strobe_due;
        end
    end

    // The enable is set on the falling clock edge in the middle of a
    // strobed one. A following zero holds at its own data edge, and a
    // following one holds on the next falling edge (LATE).
    logic enable = 1'b0;

    task automatic hold_after(input real delay_ns);
        #(delay_ns);
        advance();
        holding = 1'b1;
        dec     = hold_ua > iref_ua + offset_ua;
        holds   = holds + 1;
    endtask

    always @(negedge clk) begin
        if (!rst_n) begin
            enable = 1'b0;
        end else if (enable) begin
            enable = 1'b0;
            hold_after(late_delay_ns);
        end else if (phase == 3'd7 && txd && arm) begin
            enable = 1'b1;
        end
    end

    always @(negedge txd) if (enable) begin
        enable = 1'b0;
        hold_after(zero_delay_ns);
    end

    always @(posedge holding) begin
        #(DECIDE_NS);
        advance();
        holding = 1'b0;
    end

    // ------------------------------------------------------------------
    // Controller
    // ------------------------------------------------------------------

    apc_ctrl controller (
        .wclk    (wclk),
        .rst_n   (rst_n),
        .ben     (ben),
        .fired   (fired),
        .dec     (dec),
        .code_ld (code_ld),
        .apc_en  (apc_en),
        .code_in (code_in),
        .fast    (fast),
        .eol_th  (eol_th),
        .arm     (arm),
        .code    (code),
        .sat_hi  (sat_hi),
        .sat_lo  (sat_lo),
        .eol     (eol)
    );

endmodule

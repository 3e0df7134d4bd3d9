// ------------------------------------------------------------------
// apc_ctrl.sv  burst vote counter and modulation code
// ------------------------------------------------------------------

`timescale 1ns / 1ps

module apc_ctrl (
    input  logic       wclk,
    input  logic       rst_n,
    input  logic       ben,
    input  logic       fired,
    input  logic       dec,
    input  logic       code_ld,
    input  logic       apc_en,
    input  logic [6:0] code_in,
    input  logic       fast,
    input  logic [6:0] eol_th,
    output logic       arm,
    output logic [6:0] code,
    output logic       sat_hi,
    output logic       sat_lo,
    output logic       eol
);

    localparam int PIPE_WORDS = 4;
    localparam int VOTE_BITS  = 16;

    localparam logic signed [VOTE_BITS-1:0] VOTE_MAX = {1'b0, {(VOTE_BITS-1){1'b1}}};
    localparam logic signed [VOTE_BITS-1:0] VOTE_MIN = {1'b1, {(VOTE_BITS-1){1'b0}}};

    // Fast start: a search from mid-scale in steps of 32 down to 1, each
    // after a group of eight decisions
    localparam logic [6:0] MIDDLE       = 7'd64;
    localparam int         SEARCH_STEPS = 6;
    localparam int         GROUP        = 8;

    // The search reads its decisions two words after sampling, which is
    // still after the synchronised BEN has fallen for any strobe taken
    // with the laser off. After a step it ignores three samples: two
    // strobed on the old code and one strobed 3.2 ns after the change,
    // before the DAC and the monitor have settled.
    localparam int SEARCH_TAP   = 1;
    localparam int SETTLE_WORDS = 3;

    // ------------------------------------------------------------------
    // Reset synchroniser
    // ------------------------------------------------------------------

    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge wclk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // ------------------------------------------------------------------
    // Input synchronisers
    // ------------------------------------------------------------------

    logic [1:0] ben_sync, load_sync, enable_sync, fast_sync;
    logic       ben_last, load_last;

    always_ff @(posedge wclk or negedge reset_n) begin
        if (!reset_n) begin
            ben_sync    <= '0;
            load_sync   <= '0;
            enable_sync <= '0;
            fast_sync   <= '0;
            ben_last    <= 1'b0;
            load_last   <= 1'b0;
        end else begin
            ben_sync    <= {ben_sync[0], ben};
            load_sync   <= {load_sync[0], code_ld};
            enable_sync <= {enable_sync[0], apc_en};
            fast_sync   <= {fast_sync[0], fast};
            ben_last    <= ben_sync[1];
            load_last   <= load_sync[1];
        end
    end

    logic burst, idle, load_request, burst_start;

    assign burst        = ben_sync[1];
    assign burst_start  = burst && !ben_last;
    assign load_request = load_sync[1] && !load_last;

    // The code changes only at an edge with both synchroniser stages low,
    // so the synchronised BEN is low on either side of every change. A
    // gap too short to show two low samples defers the step to the next
    // gap, and the votes of the bursts on either side add up. The search
    // of fast start is the one exception.
    assign idle = !burst && !ben_sync[0];

    // ------------------------------------------------------------------
    // Strobe enable
    // ------------------------------------------------------------------

    always_ff @(posedge wclk or negedge reset_n) begin
        if (!reset_n) arm <= 1'b0;
        else          arm <= burst && ben_last;
    end

    // ------------------------------------------------------------------
    // Decision pipeline
    // ------------------------------------------------------------------

    logic [PIPE_WORDS-1:0] pipe_valid, pipe_above;

    always_ff @(posedge wclk or negedge reset_n) begin
        if (!reset_n) begin
            pipe_valid <= '0;
            pipe_above <= '0;
        end else if (!burst) begin
            pipe_valid <= '0;
            pipe_above <= '0;
        end else begin
            pipe_valid <= {pipe_valid[PIPE_WORDS-2:0], fired};
            pipe_above <= {pipe_above[PIPE_WORDS-2:0], fired && dec};
        end
    end

    // ------------------------------------------------------------------
    // Vote counter
    // ------------------------------------------------------------------

    logic signed [VOTE_BITS-1:0] votes;
    logic                        vote_valid, vote_above;

    assign vote_valid = burst && pipe_valid[PIPE_WORDS-1];
    assign vote_above = pipe_above[PIPE_WORDS-1];

    // ------------------------------------------------------------------
    // Load and enable, held until the burst is over
    // ------------------------------------------------------------------

    logic [6:0] load_value;
    logic       load_pending, enabled, fast_mode;

    always_ff @(posedge wclk or negedge reset_n) begin
        if (!reset_n) begin
            load_value   <= '0;
            load_pending <= 1'b0;
            enabled      <= 1'b0;
            fast_mode    <= 1'b0;
        end else begin
            if (load_request) begin
                load_value   <= code_in;
                load_pending <= 1'b1;
            end else if (idle) begin
                load_pending <= 1'b0;
            end

            if (idle) begin
                enabled   <= enable_sync[1];
                fast_mode <= fast_sync[1];
            end
        end
    end

    // ------------------------------------------------------------------
    // Fast start
    // ------------------------------------------------------------------

    // fresh waits for the first burst with the loop enabled after a reset
    // or a load. With FAST high the code is set to mid-scale in a gap
    // (primed), and the search runs in the next burst.
    logic       fresh, primed, searching, search_burst;
    logic       load_event, load_primes, prime, search_begin;
    logic       search_valid, group_done;
    logic [2:0] search_step, group_count;
    logic [3:0] group_above, above_total;
    logic [1:0] settle;
    logic [6:0] search_size;

    assign load_event   = idle && load_pending;
    assign load_primes  = fast_sync[1] && enable_sync[1];
    assign prime        = idle && !load_pending && fresh && load_primes;
    assign search_begin = burst_start && primed && enabled && fast_mode;

    assign search_valid = searching && burst && settle == 2'd0 && pipe_valid[SEARCH_TAP];
    assign above_total  = group_above + {3'd0, pipe_above[SEARCH_TAP]};
    assign group_done   = search_valid && group_count == 3'(GROUP - 1);
    assign search_size  = 7'd32 >> search_step;

    always_ff @(posedge wclk or negedge reset_n) begin
        if (!reset_n) begin
            fresh        <= 1'b1;
            primed       <= 1'b0;
            searching    <= 1'b0;
            search_burst <= 1'b0;
            search_step  <= '0;
            group_count  <= '0;
            group_above  <= '0;
            settle       <= '0;
        end else if (idle) begin
            searching    <= 1'b0;
            search_burst <= 1'b0;
            if (load_event) begin
                fresh  <= !load_primes;
                primed <= load_primes;
            end else if (prime) begin
                fresh  <= 1'b0;
                primed <= 1'b1;
            end
        end else if (search_begin) begin
            primed       <= 1'b0;
            searching    <= 1'b1;
            search_burst <= 1'b1;
            search_step  <= '0;
            group_count  <= '0;
            group_above  <= '0;
            settle       <= '0;
        end else begin
            // a burst that starts unprimed with FAST high leaves the
            // search to the next gap
            if (burst_start && enabled) begin
                primed <= 1'b0;
                if (!fast_mode) fresh <= 1'b0;
            end

            if (searching && burst) begin
                if (settle != 2'd0) settle <= settle - 2'd1;
                if (group_done) begin
                    group_count <= '0;
                    group_above <= '0;
                    settle      <= 2'(SETTLE_WORDS);
                    search_step <= search_step + 3'd1;
                    if (search_step == 3'(SEARCH_STEPS - 1)) searching <= 1'b0;
                end else if (search_valid) begin
                    group_count <= group_count + 3'd1;
                    group_above <= above_total;
                end
            end
        end
    end

    // ------------------------------------------------------------------
    // Code counter
    // ------------------------------------------------------------------

    logic       step_due, step_down, step_up;
    logic [6:0] stepped;

    assign step_down = enabled && votes > 0 && code != 7'd0;
    assign step_up   = enabled && votes < 0 && code != 7'd127;
    assign stepped   = step_down ? code - 7'd1 : step_up ? code + 7'd1 : code;

    always_ff @(posedge wclk or negedge reset_n) begin
        if (!reset_n) begin
            votes    <= '0;
            step_due <= 1'b0;
            code     <= '0;
        end else if (load_event) begin
            votes    <= '0;
            step_due <= 1'b0;
            code     <= load_primes ? MIDDLE : load_value;
        end else if (prime) begin
            votes    <= '0;
            step_due <= 1'b0;
            code     <= MIDDLE;
        end else if (idle && step_due) begin
            votes    <= '0;
            step_due <= 1'b0;
            code     <= stepped;
        end else if (burst && (search_burst || search_begin)) begin
            // a tie of four against four holds the code
            if (group_done) begin
                if (above_total > 4'd4)      code <= code - search_size;
                else if (above_total < 4'd4) code <= code + search_size;
            end
        end else if (burst) begin
            step_due <= 1'b1;
            if (vote_valid) begin
                if (vote_above && votes != VOTE_MAX)       votes <= votes + 1;
                else if (!vote_above && votes != VOTE_MIN) votes <= votes - 1;
            end
        end
    end

    assign sat_hi = (code == 7'd127);
    assign sat_lo = (code == 7'd0);

    // ------------------------------------------------------------------
    // End-of-life alarm
    // ------------------------------------------------------------------

    // Each step of an enabled loop ends a burst, and the alarm judges the
    // code that burst ran at. A burst counts toward the alarm once the
    // loop has stepped down since the last reset, load, search start or
    // rise of APC_EN, except at code 127, which counts at once so that an
    // open MON pin raises the alarm.
    logic       settled, burst_end, restart, reach_high, reach_low;
    logic [1:0] high_bursts, low_bursts;

    assign burst_end  = idle && !load_pending && !prime && step_due && enabled;
    assign restart    = load_event || prime || (idle && !enabled && enable_sync[1]);
    assign reach_high = (settled && code >= eol_th) || code == 7'd127;
    assign reach_low  = {1'b0, code} + 8'd2 <= {1'b0, eol_th};

    always_ff @(posedge wclk or negedge reset_n) begin
        if (!reset_n) begin
            settled     <= 1'b0;
            high_bursts <= '0;
            low_bursts  <= '0;
            eol         <= 1'b0;
        end else if (restart) begin
            settled     <= 1'b0;
            high_bursts <= '0;
            low_bursts  <= '0;
        end else if (burst_end) begin
            if (step_down) settled <= 1'b1;

            if (!reach_high)              high_bursts <= '0;
            else if (high_bursts == 2'd3) eol <= 1'b1;
            else                          high_bursts <= high_bursts + 2'd1;

            if (!reach_low)              low_bursts <= '0;
            else if (low_bursts == 2'd3) eol <= 1'b0;
            else                         low_bursts <= low_bursts + 2'd1;
        end
    end

endmodule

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
    output logic       arm,
    output logic [6:0] code,
    output logic       sat_hi,
    output logic       sat_lo
);

    localparam int PIPE_WORDS = 4;
    localparam int VOTE_BITS  = 16;

    localparam logic signed [VOTE_BITS-1:0] VOTE_MAX = {1'b0, {(VOTE_BITS-1){1'b1}}};
    localparam logic signed [VOTE_BITS-1:0] VOTE_MIN = {1'b1, {(VOTE_BITS-1){1'b0}}};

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

    logic [1:0] ben_sync, load_sync, enable_sync;
    logic       ben_last, load_last;

    always_ff @(posedge wclk or negedge reset_n) begin
        if (!reset_n) begin
            ben_sync    <= '0;
            load_sync   <= '0;
            enable_sync <= '0;
            ben_last    <= 1'b0;
            load_last   <= 1'b0;
        end else begin
            ben_sync    <= {ben_sync[0], ben};
            load_sync   <= {load_sync[0], code_ld};
            enable_sync <= {enable_sync[0], apc_en};
            ben_last    <= ben_sync[1];
            load_last   <= load_sync[1];
        end
    end

    logic burst, idle, load_request;

    assign burst        = ben_sync[1];
    assign load_request = load_sync[1] && !load_last;

    // The code changes only at an edge with both synchroniser stages low,
    // so the synchronised BEN is low on either side of every change. A
    // gap too short to show two low samples defers the step to the next
    // gap, and the votes of the bursts on either side add up.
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
    logic       load_pending, enabled;

    always_ff @(posedge wclk or negedge reset_n) begin
        if (!reset_n) begin
            load_value   <= '0;
            load_pending <= 1'b0;
            enabled      <= 1'b0;
        end else begin
            if (load_request) begin
                load_value   <= code_in;
                load_pending <= 1'b1;
            end else if (idle) begin
                load_pending <= 1'b0;
            end

            if (idle) enabled <= enable_sync[1];
        end
    end

    // ------------------------------------------------------------------
    // Code counter
    // ------------------------------------------------------------------

    logic step_due;

    always_ff @(posedge wclk or negedge reset_n) begin
        if (!reset_n) begin
            votes    <= '0;
            step_due <= 1'b0;
            code     <= '0;
        end else if (idle && load_pending) begin
            votes    <= '0;
            step_due <= 1'b0;
            code     <= load_value;
        end else if (idle && step_due) begin
            votes    <= '0;
            step_due <= 1'b0;
            if (enabled) begin
                if (votes > 0 && code != 7'd0)        code <= code - 7'd1;
                else if (votes < 0 && code != 7'd127) code <= code + 7'd1;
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

endmodule

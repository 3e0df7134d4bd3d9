// ------------------------------------------------------------------
// apc_ctrl_eol_tb.sv  end-of-life alarm
// ------------------------------------------------------------------

`timescale 1ns / 1ps

module apc_ctrl_eol_tb;

`include "apc_ctrl_harness.svh"

task automatic down();
    burst(10, 0, 6);
endtask

task automatic up();
    burst(0, 10, 6);
endtask

task automatic hold();
    burst(0, 0, 6);
endtask

// Each burst counts by the code it ran at, before its own step.
initial begin
    do_reset();
    eol_th = 7'd60;
    check(eol == 1'b0, "EOL low after reset");

    // no count before the first step down after a load
    load_code(7'd58);
    repeat (6) up();
    check(code == 7'd64 && eol == 1'b0, "no alarm while climbing after a load");

    // the burst that steps down first is not counted, the next four are
    down();
    up();
    down();
    up();
    check(code == 7'd64 && eol == 1'b0, "no alarm after three bursts");
    down();
    check(code == 7'd63 && eol == 1'b1, "alarm on the fourth burst");

    // dither between EOL_TH - 1 and EOL_TH keeps the alarm
    repeat (4) down();
    check(code == 7'd59 && eol == 1'b1, "one below EOL_TH keeps the alarm");
    repeat (3) begin
        up();
        down();
    end
    check(eol == 1'b1, "dither at EOL_TH - 1 keeps the alarm");

    // release after four bursts at EOL_TH - 2
    down();
    hold();
    hold();
    hold();
    check(code == 7'd58 && eol == 1'b1, "three bursts at EOL_TH - 2 keep the alarm");
    hold();
    check(eol == 1'b0, "released on the fourth burst at EOL_TH - 2");

    // dither between EOL_TH - 1 and EOL_TH raises no alarm
    up();
    repeat (5) begin
        up();
        down();
    end
    check(code == 7'd59 && eol == 1'b0, "no alarm while dithering at EOL_TH");

    // a burst below EOL_TH restarts the count
    up();
    up();
    down();
    down();
    up();
    up();
    up();
    check(code == 7'd62 && eol == 1'b0, "count restarts below EOL_TH");

    // ties and bursts with no decision count as bursts
    hold();
    check(eol == 1'b0, "three bursts after the restart");
    hold();
    check(eol == 1'b1, "held bursts count");

    // reset clears the alarm at once
    #(WORD_NS / 3);
    rst_n = 1'b0;
    #0.1;
    check(eol == 1'b0, "reset clears the alarm");
    words(2);
    rst_n = 1'b1;
    words(6);

    // a rise of APC_EN restarts the count; the burst in which APC_EN falls
    // still counts, because the enable is taken only between bursts
    load_code(7'd70);
    down();
    down();
    apc_en = 1'b0;
    hold();
    apc_en = 1'b1;
    hold();
    up();
    up();
    up();
    check(code == 7'd71 && eol == 1'b0, "no count after APC_EN rises");
    down();
    up();
    down();
    up();
    check(eol == 1'b0, "three bursts after the step down that follows APC_EN");
    down();
    check(eol == 1'b1, "alarm on the fourth");

    // SAT_HI for four bursts, with EOL_TH at full scale and no step down
    do_reset();
    eol_th = 7'd127;
    load_code(7'd125);
    repeat (5) up();
    check(code == 7'd127 && eol == 1'b0, "three bursts at 127");
    up();
    check(eol == 1'b1, "alarm on the fourth burst at 127");

    // EOL_TH of 0 or 1 never releases
    eol_th = 7'd1;
    load_code(7'd0);
    repeat (5) hold();
    check(eol == 1'b1, "no release below code 0");

    check(burst_changes == 0, "no change inside a burst");
    finish_test();
end

endmodule

// ------------------------------------------------------------------
// apc_ctrl_fast_tb.sv  search of fast start
// ------------------------------------------------------------------

`timescale 1ns / 1ps

module apc_ctrl_fast_tb;

`include "apc_ctrl_harness.svh"

int      changes = 0;
int      sizes [$];
realtime change_times [$];
int      previous = 0;

always @(code) begin
    if (ben === 1'b1) begin
        changes++;
        sizes.push_back(int'(code) - previous);
        change_times.push_back($realtime);
    end
    previous = code;
end

// A burst whose every word is strobed, above when the code is at or above
// the target. The word after each change reads the wrong way, as an
// unsettled monitor might.
task automatic search_burst(input int target, input int count, input bit tie);
    int last_count;
    changes = 0;
    sizes.delete();
    change_times.delete();
    @(negedge wclk);
    ben = 1'b1;
    last_count = 0;
    for (int word = 0; word < count; word++) begin
        @(negedge wclk);
        fired = 1'b1;
        if (tie)                      dec = word % 2;
        else if (changes != last_count) dec = !(int'(code) >= target);
        else                          dec = int'(code) >= target;
        last_count = changes;
    end
    decide(1'b0, 1'b0);
    ben = 1'b0;
    words(6);
endtask

function automatic string sizes_text();
    string text = "";
    foreach (sizes[i]) text = {text, $sformatf(" %0d", sizes[i])};
    return text;
endfunction

initial begin
    search_allowed = 1'b1;
    fast = 1'b1;
    do_reset();
    words(4);
    check(code == 7'd64, "mid-scale after reset with FAST");

    // from mid-scale up to 113
    search_burst(113, 120, 0);
    check(code == 7'd113, $sformatf("search reaches 113, code %0d", code));
    check(sizes_text() == " 32 16 8 -4 -2 -1", {"six steps of 32 to 1:", sizes_text()});
    check(change_times.size() == 6 && change_times[1] - change_times[0] > 10.5 * WORD_NS
          && change_times[1] - change_times[0] < 11.5 * WORD_NS,
          "a group of eight after three words ignored");

    // the next burst steps once, as the loop does
    changes = 0;
    burst(0, 10, 6);
    check(code == 7'd114, "one step in the burst after the search");
    check(changes == 0, "no change inside the burst after the search");

    // a load restarts the search from mid-scale
    load_code(7'd0);
    check(code == 7'd64, "a load with FAST sets mid-scale");
    search_burst(29, 120, 0);
    check(code == 7'd29 || code == 7'd28, $sformatf("search reaches 29, code %0d", code));
    check(changes == 6, "six steps down to 29");

    // ties hold
    load_code(7'd0);
    search_burst(29, 120, 1);
    check(code == 7'd64 && changes == 0, "ties of four against four hold");

    // a burst too short for the search leaves it where it stopped
    load_code(7'd0);
    search_burst(29, 16, 0);
    check(changes == 1 && code == 7'd32, $sformatf("a short burst stops the search, %0d changes, code %0d", changes, code));
    burst(0, 10, 6);
    check(code == 7'd33, "the loop steps once after a short search");

    // FAST low: no search, the load is taken as it is
    fast = 1'b0;
    words(2);
    load_code(7'd40);
    check(code == 7'd40, "load without FAST");
    search_burst(29, 120, 0);
    check(changes == 0 && code == 7'd39, "no change inside the burst without FAST");

    // a reset inside a burst leaves the search to the next burst
    fast = 1'b1;
    @(negedge wclk);
    ben = 1'b1;
    words(4);
    rst_n = 1'b0;
    words(2);
    rst_n = 1'b1;
    words(8);
    ben = 1'b0;
    words(6);
    check(code == 7'd64, "mid-scale in the gap after a reset inside a burst");
    search_burst(80, 120, 0);
    check(code == 7'd80 || code == 7'd79, $sformatf("search after that reset, code %0d", code));

    // APC_EN low holds mid-scale and defers the search
    apc_en = 1'b0;
    words(4);
    load_code(7'd5);
    check(code == 7'd5, "load with the loop disabled takes CODE_IN");
    search_burst(80, 40, 0);
    check(changes == 0 && code == 7'd5, "no search with the loop disabled");
    apc_en = 1'b1;
    words(4);
    check(code == 7'd64, "mid-scale once the loop is enabled");
    search_burst(80, 120, 0);
    check(changes == 6, "search in the first enabled burst");

    finish_test();
end

endmodule

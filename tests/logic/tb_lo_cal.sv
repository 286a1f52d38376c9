// =============================================================================
// tb_lo_cal.sv  Directed testbench for the bank code search
// =============================================================================

`timescale 1ns / 1fs

module tb_lo_cal;

    // =========================================================================
    // Frequency plan and limits
    // =========================================================================

    localparam real F0_GHZ        = 5.95;
    localparam real STEP_GHZ      = 0.080;
    localparam real WINDOW_NS     = 320.0;
    localparam real TARGET        = 211.0;
    localparam real DONE_MAX_NS   = 1420.0;
    localparam real SLEEP_NS      = 100.0;
    localparam real NO_CLOCK_NS   = 3000.0;

    // A count this close to the target can be read either way, because the
    // window edges land on a random divided-clock phase and the first cycles
    // of a window still run at the previous code.
    localparam real GREY_COUNTS   = 1.5;

    logic       ref_clk = 1'b0;
    logic       en;
    logic       div_clk = 1'b0;
    wire  [3:0] code;
    wire        hold;
    wire        done;
    wire  [8:0] count;

    real        offset_ghz = 0.0;
    bit         vco_on     = 1'b0;
    bit         armed      = 1'b0;

    int         passed       = 0;
    int         failed       = 0;
    int         unknowns     = 0;
    int         code_changes = 0;
    int         bad_changes  = 0;

    lo_cal dut (
        .ref_clk (ref_clk),
        .en      (en),
        .div_clk (div_clk),
        .code    (code),
        .hold    (hold),
        .done    (done),
        .count   (count)
    );

    // =========================================================================
    // Clocks
    // =========================================================================

    always #10 ref_clk = ~ref_clk;

    function automatic real vco_ghz(input int bank);
        return F0_GHZ - bank * STEP_GHZ + offset_ghz;
    endfunction

    // VCO and divide-by-8
    initial forever begin
        if (vco_on) begin
            #(4.0 / vco_ghz(code));
            div_clk = ~div_clk;
        end else begin
            div_clk = 1'b0;
            @(posedge vco_on);
        end
    end

    // =========================================================================
    // Reference model
    // =========================================================================

    function automatic real model_count(input int bank);
        return WINDOW_NS * vco_ghz(bank) / 8.0;
    endfunction

    // Successive approximation as the logic runs it
    function automatic int model_code(input bit last_trial);
        int bank  = 0;
        int trial = 0;
        for (int k = 3; k >= 0; k--) begin
            trial = bank | (1 << k);
            bank  = (model_count(trial) >= TARGET) ? trial : bank;
        end
        return last_trial ? trial : bank;
    endfunction

    function automatic int highest_code();
        for (int bank = 15; bank >= 0; bank--)
            if (model_count(bank) >= TARGET) return bank;
        return 0;
    endfunction

    function automatic bit grey_case();
        for (int bank = 0; bank < 16; bank++)
            if (model_count(bank) > TARGET - GREY_COUNTS && model_count(bank) < TARGET + GREY_COUNTS - 1.0)
                return 1'b1;
        return 1'b0;
    endfunction

    // Icarus 13 misreads $isunknown on a concatenation, so bits are tested
    // one by one.
    function automatic int unknown_bits(input logic [14:0] bits);
        int total = 0;
        for (int i = 0; i < 15; i++)
            if (bits[i] !== 1'b0 && bits[i] !== 1'b1) total++;
        return total;
    endfunction

    // =========================================================================
    // Monitors
    // =========================================================================

    // Set before clear
    // While en is high a change may close one bank bit or open one, never
    // both. A bit above 0 may only open once the bit below it is closed,
    // otherwise the bank has passed through a lower code (8, 0, 4).
    logic [3:0] last_code = 4'bxxxx;

    always @(code) begin
        if (en === 1'b1 && unknown_bits({11'b0, last_code, code}) == 0) begin
            logic [3:0] closed;
            logic [3:0] opened;
            closed = code & ~last_code;
            opened = last_code & ~code;
            code_changes++;
            if (!((opened == 0 && $countones(closed) == 1)
                  || (closed == 0 && $countones(opened) == 1 && (opened == 4'b0001 || (code & (opened >> 1)) != 0)))) begin
                bad_changes++;
                $display("       code %b -> %b at %0.1f ns", last_code, code, $realtime);
            end
        end
        last_code = code;
    end

    // Unknown outputs after the first sleep
    always @(code or hold or done or count)
        if (armed && unknown_bits({code, hold, done, count}) > 0) unknowns++;

    // =========================================================================
    // Checks and stimulus
    // =========================================================================

    task automatic check(input bit ok, input string what);
        if (ok) begin
            passed++;
            $display("PASS  %s", what);
        end else begin
            failed++;
            $display("FAIL  %s", what);
        end
    endtask

    task automatic sleep();
        en = 1'b0;
        #(SLEEP_NS);
    endtask

    // Raise en at a given phase of the reference and wait for done
    task automatic start_and_wait(input real phase_ns, output real done_ns);
        real start;
        @(posedge ref_clk);
        #(phase_ns);
        en    = 1'b1;
        start = $realtime;
        for (int step = 0; step < 3000 && done !== 1'b1; step++) #1;
        done_ns = (done === 1'b1) ? $realtime - start : -1.0;
    endtask

    task automatic search_case(input string name, input real offset, input real phase_ns, input bit exact);
        real   done_ns;
        int    last_trial;
        int    expected;
        int    ideal;
        bit    sharp;
        bit    code_ok;
        real   expected_count;
        string rule;
        string what;

        offset_ghz     = offset;
        vco_on         = 1'b1;
        expected       = model_code(1'b0);
        last_trial     = model_code(1'b1);
        ideal          = highest_code();
        expected_count = model_count(last_trial);
        sharp          = !grey_case();

        sleep();
        start_and_wait(phase_ns, done_ns);

        if (exact && sharp) begin
            code_ok = code == ideal;
            rule    = "exact";
        end else begin
            code_ok = code >= ideal - 1 && code <= ideal + 1;
            rule    = "within one";
        end
        $sformat(what, "%s offset %0d MHz: done %0.1f ns, code %0d (ideal %0d, %s)",
                 name, $rtoi(offset * 1000.0), done_ns, code, ideal, rule);

        check(done_ns > 0.0 && done_ns <= DONE_MAX_NS && unknown_bits({11'b0, code}) == 0 && code_ok && expected == ideal
              && hold === 1'b0, what);
        $sformat(what, "%s offset %0d MHz: count %0d against model %0.2f at code %0d",
                 name, $rtoi(offset * 1000.0), count, expected_count, last_trial);
        check(unknown_bits({6'b0, count}) == 0 && $itor(count) >= expected_count - 1.0 && $itor(count) <= expected_count + 1.0, what);
    endtask

    // =========================================================================
    // Cases
    // =========================================================================

    initial begin
        real done_ns;
        int  reset_unknowns;
        bit  done_seen;
        bit  hold_low;
        int  unknowns_before;

        // Reset from power-up
        #1;
        en = 1'b0;
        #(SLEEP_NS);
        reset_unknowns = unknown_bits({code, hold, done, count});
        armed = 1'b1;
        check(reset_unknowns == 0 && code == 4'b1000 && hold === 1'b1 && done === 1'b0 && count == 0,
              "reset: outputs known, code 8, hold high, done low, count 0");

        // Normal search
        search_case("search", -0.800,  3.7, 1'b1);
        search_case("search", -0.635, 11.2, 1'b1);
        search_case("search", -0.315,  0.4, 1'b1);
        search_case("search",  0.005, 17.9, 1'b1);
        search_case("search",  0.165,  6.1, 1'b1);
        search_case("search",  0.325,  9.5, 1'b1);
        search_case("search",  0.600, 14.3, 1'b1);

        // No divided clock
        vco_on = 1'b0;
        sleep();
        @(posedge ref_clk);
        #2.5;
        en              = 1'b1;
        unknowns_before = unknowns;
        done_seen       = 1'b0;
        hold_low        = 1'b0;
        for (int step = 0; step < $rtoi(NO_CLOCK_NS); step++) begin
            #1;
            if (done !== 1'b0) done_seen = 1'b1;
            if (hold !== 1'b1) hold_low  = 1'b1;
        end
        check(!done_seen && !hold_low && unknowns == unknowns_before && code == 4'b1000,
              "no divided clock: done low and hold high for 3 us, outputs known");

        // Restart by a short sleep
        offset_ghz = 0.005;
        vco_on     = 1'b1;
        sleep();
        @(posedge ref_clk);
        #4.2;
        en = 1'b1;
        #600;
        en = 1'b0;
        #5;
        check(code == 4'b1000 && done === 1'b0 && hold === 1'b1 && count == 0,
              "restart: code back to 8 during a 10 ns sleep");
        #5;
        en = 1'b1;
        begin
            real start;
            string what;
            start = $realtime;
            for (int step = 0; step < 3000 && done !== 1'b1; step++) #1;
            done_ns = (done === 1'b1) ? $realtime - start : -1.0;
            $sformat(what, "restart: done %0.1f ns after the pulse, code %0d (ideal %0d)",
                     done_ns, code, highest_code());
            check(done_ns > 0.0 && done_ns <= DONE_MAX_NS && code == highest_code(), what);
        end

        // Band boundary
        search_case("boundary 211", -0.035,  7.7, 1'b0);
        search_case("boundary 210", -0.060, 12.6, 1'b0);

        // Code order over every run
        begin
            string what;
            $sformat(what, "code order: %0d changes, %0d passed through a lower code", code_changes, bad_changes);
            check(code_changes > 0 && bad_changes == 0, what);
        end

        // Unknowns over every run
        begin
            string what;
            $sformat(what, "unknowns: %0d output events with X or Z after the first sleep", unknowns);
            check(unknowns == 0, what);
        end

        $display("%0d passed, %0d failed", passed, failed);
        $display("failures = %0d", failed);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule

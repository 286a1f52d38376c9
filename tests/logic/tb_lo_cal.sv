// =============================================================================
// tb_lo_cal.sv  Self-checking testbench for the bank code search
// =============================================================================

`timescale 1ns / 1fs

module tb_lo_cal;

    // =========================================================================
    // Limits and stimulus
    // =========================================================================

    localparam real REF_HALF_NS   = 10.0;
    localparam real TARGET_COUNT  = 211.0;
    localparam real DONE_MAX_NS   = 1500.0;
    localparam real DONE_WAIT_NS  = 3000.0;
    localparam real NO_CLOCK_NS   = 3000.0;
    localparam real SLEEP_NS      = 100.0;
    localparam real AFTER_NS      = 100.0;
    localparam real STARTUP_NS    = 15.0;
    localparam real QUIET_NS      = 3000.0;
    localparam real RAMP_NS       = 1000.0;
    localparam real PULSE_NS      = 10.0;
    localparam real VCO_TOP_HZ    = 6.4e9;
    localparam int  QUIET_EDGES   = 1500;
    localparam int  WINDOWS       = 4;
    localparam int  PHASES        = 10;
    localparam int  SWEEP_PHASES  = 40;

    // A code whose table count lies between 210 and 211 can be read either
    // way, because the count is exact to one. The margin takes in a table
    // count that lands on 210 or 211 itself.
    localparam real EDGE_MARGIN   = 0.05;

    logic       ref_clk = 1'b0;
    logic       en;
    wire        table_clk;
    logic       tuned_clk = 1'b0;
    bit         tuned     = 1'b0;
    wire        div_clk;
    wire  [3:0] code;
    wire        hold;
    wire        done;
    wire  [8:0] count;

    int         passed   = 0;
    int         failed   = 0;
    int         unknowns = 0;
    bit         armed    = 1'b0;

    lo_cal dut (
        .ref_clk (ref_clk),
        .en      (en),
        .div_clk (div_clk),
        .code    (code),
        .hold    (hold),
        .done    (done),
        .count   (count)
    );

    vco_table vco (
        .en      (en),
        .code    (code),
        .div_clk (table_clk)
    );

    // vtune pulls the VCO away from the table once hold falls, so a case
    // can hand the divided clock to a clock of its own after done.
    assign div_clk = tuned ? tuned_clk : table_clk;

    always #(REF_HALF_NS) ref_clk = ~ref_clk;

    // =========================================================================
    // Helpers
    // =========================================================================

    // Icarus 13 misreads $isunknown on a concatenation, so bits are tested
    // one by one.
    function automatic int unknown_bits(input logic [14:0] bits);
        int total = 0;
        for (int i = 0; i < 15; i++)
            if (bits[i] !== 1'b0 && bits[i] !== 1'b1) total++;
        return total;
    endfunction

    function automatic bit known_code(input logic [3:0] value);
        return unknown_bits({11'b0, value}) == 0;
    endfunction

    function automatic int smaller(input int a, input int b);
        return (a < b) ? a : b;
    endfunction

    function automatic string base_name(input string path);
        int first;
        int last;
        first = 0;
        last  = path.len() - 1;
        for (int i = 0; i < path.len(); i++)
            if (path[i] == "/") first = i + 1;
        if (path.len() > 4 && path.substr(path.len() - 4, path.len() - 1) == ".txt")
            last = path.len() - 5;
        return path.substr(first, last);
    endfunction

    task automatic check(input bit ok, input string what);
        if (ok) begin
            passed++;
            $display("PASS  %s", what);
        end else begin
            failed++;
            $display("FAIL  %s", what);
        end
    endtask

    // =========================================================================
    // Monitors
    // =========================================================================

    // Window counts
    // The bench counts divided-clock edges while the window line is high and
    // compares the total with the count that the logic registers for that
    // window, read on the next window's rise or on done.
    int  edges          = 0;
    int  edge_count     = 0;
    bit  count_pending  = 1'b0;
    bit  in_window      = 1'b0;
    int  windows_seen   = 0;
    int  count_misses   = 0;
    int  worst_offset   = 0;
    int  window_moves   = 0;

    // Code order
    // Between two windows the code may only visit codes at or above the lower
    // of the two settled codes, so a new bit is closed before an old one opens.
    int  settled        = 8;
    int  lowest         = 8;
    int  order_misses   = 0;

    int  done_rises     = 0;
    int  hold_falls     = 0;

    task automatic read_count();
        int offset;
        if (!count_pending) return;
        count_pending = 1'b0;
        if (unknown_bits({6'b0, count}) != 0) begin
            count_misses++;
            return;
        end
        offset = int'(count) - edge_count;
        if (offset < 0) offset = -offset;
        if (offset > worst_offset) worst_offset = offset;
        if (offset > 1) count_misses++;
    endtask

    task automatic judge_order();
        if (known_code(code) && lowest < smaller(settled, code))
            order_misses++;
    endtask

    always @(posedge div_clk)
        if (dut.window === 1'b1) edges++;

    always @(posedge dut.window)
        if (en === 1'b1) begin
            read_count();
            judge_order();
            settled   = code;
            edges     = 0;
            in_window = 1'b1;
        end

    always @(negedge dut.window)
        if (en === 1'b1) begin
            in_window     = 1'b0;
            windows_seen++;
            edge_count    = edges;
            count_pending = 1'b1;
            lowest        = code;
        end

    always @(posedge done) begin
        done_rises++;
        if (en === 1'b1) begin
            read_count();
            judge_order();
        end
    end

    always @(negedge hold) hold_falls++;

    // Register toggles after done
    // Every register of both domains is watched, the synchronisers that en
    // clears included, together with the window line and the divided clock.
    wire [64:0] div_registers = {dut.div_sync, dut.running, dut.window_sync, dut.restart,
                                 dut.window_close, dut.low, dut.high, dut.high_toggle,
                                 dut.ones_below, dut.snap_low, dut.snap_high, dut.stage,
                                 dut.keep, dut.trial, dut.code, dut.finished, dut.count};
    wire [14:0] ref_registers = {dut.ref_sync, dut.running_sync, dut.period, dut.window,
                                 dut.windows, dut.finished_sync};

    bit          watching     = 1'b0;
    int          div_toggles  = 0;
    int          ref_toggles  = 0;
    int          window_rises = 0;
    int          quiet_edges  = 0;
    real         last_edge_ns = 0.0;
    real         least_ns     = 0.0;
    logic [64:0] div_last;
    logic [14:0] ref_last;

    always @(div_registers) begin
        if (watching) div_toggles += $countones(div_registers ^ div_last);
        div_last = div_registers;
    end

    always @(ref_registers) begin
        if (watching) ref_toggles += $countones(ref_registers ^ ref_last);
        ref_last = ref_registers;
    end

    // Gated divided clock, which drives every clock pin of its domain
    int gated_toggles = 0;

    always @(dut.div_gated)
        if (watching) gated_toggles++;

    always @(posedge dut.window)
        if (en === 1'b1) window_rises++;

    always @(posedge div_clk)
        if (watching) begin
            if (quiet_edges > 0 && (least_ns == 0.0 || $realtime - last_edge_ns < least_ns))
                least_ns = $realtime - last_edge_ns;
            last_edge_ns = $realtime;
            quiet_edges++;
        end

    always @(code) begin
        if (en === 1'b1 && in_window) window_moves++;
        if (known_code(code) && code < lowest) lowest = code;
    end

    always @(negedge en) begin
        in_window     = 1'b0;
        count_pending = 1'b0;
    end

    // Unknown outputs after the first sleep
    always @(code or hold or done or count)
        if (armed && unknown_bits({code, hold, done, count}) > 0) unknowns++;

    task automatic clear_monitors();
        windows_seen = 0;
        count_misses = 0;
        worst_offset = 0;
        window_moves = 0;
        order_misses = 0;
    endtask

    // =========================================================================
    // Runs
    // =========================================================================

    task automatic sleep();
        en = 1'b0;
        #(SLEEP_NS);
    endtask

    // Raise en at a phase after a ref_clk rise
    task automatic wake(input real phase_ns, input real startup_ns, output real start_ns);
        vco.startup_ns = startup_ns;
        clear_monitors();
        @(posedge ref_clk);
        #(phase_ns);
        en       = 1'b1;
        start_ns = $realtime;
        settled  = code;
        lowest   = code;
    endtask

    task automatic wait_done(input real start_ns, output real done_ns);
        fork
            @(posedge done);
            #(DONE_WAIT_NS);
        join_any
        disable fork;
        done_ns = (done === 1'b1) ? $realtime - start_ns : -1.0;
    endtask

    // After done the code, done and hold must stay put
    task automatic hold_after(output bit steady);
        logic [3:0] final_code;
        int         rises;
        int         falls;
        #1;
        final_code = code;
        rises      = done_rises;
        falls      = hold_falls;
        #(AFTER_NS);
        steady = code === final_code && done === 1'b1 && hold === 1'b0
                 && done_rises == rises && hold_falls == falls;
    endtask

    // Codes that a search may end on, lowest and highest
    function automatic int lowest_right();
        return vco.highest_code(TARGET_COUNT + EDGE_MARGIN);
    endfunction

    function automatic int highest_right();
        return vco.highest_code(TARGET_COUNT - 1.0 - EDGE_MARGIN);
    endfunction

    function automatic bit code_right(input logic [3:0] value);
        return known_code(value) && value >= lowest_right() && value <= highest_right();
    endfunction

    function automatic string expectation();
        if (lowest_right() == highest_right())
            return $sformatf("code %0d", lowest_right());
        return $sformatf("code %0d or %0d", lowest_right(), highest_right());
    endfunction

    // One search from sleep, judged on code, time and its windows
    task automatic search(input real phase_ns, input real startup_ns,
                          output real done_ns, output bit right, output bit windows_right,
                          output bit order_right);
        real start_ns;
        bit  steady;
        sleep();
        wake(phase_ns, startup_ns, start_ns);
        wait_done(start_ns, done_ns);
        hold_after(steady);
        right         = done_ns > 0.0 && code_right(code) && steady;
        windows_right = windows_seen == WINDOWS && count_misses == 0 && window_moves == 0;
        order_right   = order_misses == 0;
    endtask

    // =========================================================================
    // Cases
    // =========================================================================

    // Every table at PHASES phases of en, each with its own start-up so that
    // the divided clock meets the reference at another phase too
    task automatic table_cases(input string root, input string path);
        string name;
        string reason;
        string codes;
        string what;
        bit    ok;
        real   done_ns;
        real   worst_ns;
        bit    right;
        bit    windows_right;
        bit    order_right;
        bit    all_right;
        int    windows_wrong;
        int    orders_wrong;
        int    worst_window;
        int    moves;
        int    missing;

        name = base_name(path);
        vco.load({root, "/", path}, ok, reason);
        if (!ok) begin
            check(1'b0, {"table ", name, ": ", reason});
            return;
        end

        worst_ns      = 0.0;
        all_right     = 1'b1;
        windows_wrong = 0;
        orders_wrong  = 0;
        worst_window  = 0;
        moves         = 0;
        missing       = 0;
        codes         = "";

        for (int k = 0; k < PHASES; k++) begin
            search(0.1 + k * 2.0 * REF_HALF_NS / PHASES, STARTUP_NS + 0.37 * k,
                   done_ns, right, windows_right, order_right);
            if (!(right && done_ns <= DONE_MAX_NS)) all_right = 1'b0;
            if (done_ns < 0.0) missing++;
            if (done_ns > worst_ns) worst_ns = done_ns;
            if (!windows_right) windows_wrong++;
            if (!order_right)   orders_wrong++;
            if (worst_offset > worst_window) worst_window = worst_offset;
            moves += window_moves;
            codes = {codes, $sformatf(" %0d", code)};
        end

        $sformat(what, "search %s: codes%s against %s, done %0.1f ns at worst, no done in %0d runs",
                 name, codes, expectation(), worst_ns, missing);
        check(all_right, what);
        $sformat(what, "windows %s: %0d of %0d runs off, count at worst %0d from the edges, %0d code changes in a window",
                 name, windows_wrong, PHASES, worst_window, moves);
        check(windows_wrong == 0, what);
        $sformat(what, "order %s: %0d of %0d runs passed through a lower code",
                 name, orders_wrong, PHASES);
        check(orders_wrong == 0, what);
    endtask

    task automatic reset_case();
        en = 1'bx;
        #1;
        en = 1'b0;
        #(SLEEP_NS);
        check(unknown_bits({code, hold, done, count}) == 0 && code === 4'd8 && hold === 1'b1
              && done === 1'b0 && count === 9'd0,
              "reset: outputs known, code 8, hold high, done low, count 0");
        armed = 1'b1;
    endtask

    task automatic no_clock_case();
        real start_ns;
        int  rises;
        int  falls;
        bit  quiet;
        vco.present = 1'b0;
        sleep();
        wake(2.5, STARTUP_NS, start_ns);
        rises = done_rises;
        falls = hold_falls;
        #(NO_CLOCK_NS);
        quiet = done_rises == rises && hold_falls == falls && done === 1'b0 && hold === 1'b1
                && code === 4'd8;
        vco.present = 1'b1;
        check(quiet, "no divided clock: done low, hold high and code 8 for 3 us");
    endtask

    // A 10 ns sleep at a given time into the search
    task automatic pulse_case(input real after_ns);
        real   start_ns;
        real   done_ns;
        bit    cleared;
        bit    steady;
        string what;
        sleep();
        wake(7.3, STARTUP_NS, start_ns);
        #(after_ns);
        en = 1'b0;
        #5;
        cleared = code === 4'd8 && done === 1'b0 && hold === 1'b1 && count === 9'd0;
        #5;
        wake_now(start_ns);
        wait_done(start_ns, done_ns);
        hold_after(steady);
        $sformat(what, "en pulse at %0.0f ns: code %0d against %s, done %0.1f ns after the pulse, %0d windows, %0d counts off, %0d code changes in a window, %0d passes through a lower code",
                 after_ns, code, expectation(), done_ns, windows_seen, count_misses, window_moves,
                 order_misses);
        check(cleared && done_ns > 0.0 && done_ns <= DONE_MAX_NS && code_right(code) && steady
              && windows_seen == WINDOWS && count_misses == 0 && window_moves == 0
              && order_misses == 0, what);
    endtask

    task automatic wake_now(output real start_ns);
        clear_monitors();
        en       = 1'b1;
        start_ns = $realtime;
        settled  = code;
        lowest   = code;
    endtask

    // Divided clock starting late after en
    task automatic late_case(input real startup_ns);
        real   done_ns;
        bit    right;
        bit    windows_right;
        bit    order_right;
        bit    all_right;
        real   worst_ns;
        string codes;
        string what;
        int    windows_wrong;
        int    orders_wrong;
        int    missing;
        all_right     = 1'b1;
        worst_ns      = 0.0;
        codes         = "";
        windows_wrong = 0;
        orders_wrong  = 0;
        missing       = 0;
        for (int k = 0; k < 3; k++) begin
            search(1.3 + 6.1 * k, startup_ns, done_ns, right, windows_right, order_right);
            if (!right) all_right = 1'b0;
            if (!windows_right) windows_wrong++;
            if (!order_right)   orders_wrong++;
            if (done_ns < 0.0) missing++;
            if (done_ns > worst_ns) worst_ns = done_ns;
            codes = {codes, $sformatf(" %0d", code)};
        end
        $sformat(what, "late clock %0.0f ns: codes%s against %s, done %0.1f ns after en at worst, no done in %0d runs, windows off in %0d, order in %0d",
                 startup_ns, codes, expectation(), worst_ns, missing, windows_wrong, orders_wrong);
        check(all_right && windows_wrong == 0 && orders_wrong == 0, what);
    endtask

    // Divided clock from the final code up to VCO_TOP_HZ over RAMP_NS, then
    // held there. The hand-over and the return both fall in a low phase of
    // both clocks, so neither adds an edge.
    task automatic tune_up(input real length_ns);
        real start_ns;
        real half_ns;
        real top_ns;
        real first_ns;
        @(negedge table_clk);
        tuned_clk = 1'b0;
        tuned     = 1'b1;
        start_ns  = $realtime;
        first_ns  = 0.5e9 * 8.0 / vco.frequency_hz[code];
        top_ns    = 0.5e9 * 8.0 / VCO_TOP_HZ;
        while ($realtime - start_ns < length_ns) begin
            half_ns = ($realtime - start_ns >= RAMP_NS) ? top_ns
                      : first_ns + (top_ns - first_ns) * ($realtime - start_ns) / RAMP_NS;
            #(half_ns);
            tuned_clk = ~tuned_clk;
        end
        if (tuned_clk) begin
            #(top_ns);
            tuned_clk = 1'b0;
        end
    endtask

    // Registers after done, with the divided clock running on for QUIET_NS
    task automatic quiet_case(input real phase_ns, input bit vco_up);
        real   start_ns;
        real   done_ns;
        real   top_mhz;
        string what;
        string label;
        label = "";
        if (vco_up) label = " with vtune moving the VCO up";
        sleep();
        window_rises = 0;
        wake(phase_ns, STARTUP_NS, start_ns);
        wait_done(start_ns, done_ns);

        // The watch starts 1 ps after done, so the rise of done itself is
        // not counted.
        #0.001;
        div_toggles  = 0;
        ref_toggles  = 0;
        quiet_edges  = 0;
        least_ns     = 0.0;
        watching     = done === 1'b1;
        if (vco_up)
            tune_up(QUIET_NS);
        else
            #(QUIET_NS);
        watching = 1'b0;
        if (vco_up) begin
            @(negedge table_clk);
            tuned = 1'b0;
        end
        top_mhz = (least_ns > 0.0) ? 1.0e3 / least_ns : 0.0;
        $sformat(what, "quiet after done%s: en %0.1f ns after ref_clk, %0d toggles in the divided-clock domain, %0d in the reference domain, %0d windows opened in all, over %0d divided-clock edges up to %0.1f MHz in %0.0f ns",
                 label, phase_ns, div_toggles, ref_toggles,
                 window_rises, quiet_edges, top_mhz, QUIET_NS);
        check(done_ns > 0.0 && code_right(code) && quiet_edges >= QUIET_EDGES
              && div_toggles == 0 && ref_toggles == 0 && window_rises == WINDOWS
              && (!vco_up || top_mhz > 1.0e-6 * VCO_TOP_HZ / 8.0 - 1.0), what);
    endtask

    // Gated divided clock after done on one table, with vtune moving the VCO
    // up, then a short sleep after which the gate must open for a whole search
    task automatic gated_case(input string root, input string path, input real phase_ns);
        string name;
        string reason;
        string what;
        bit    ok;
        bit    steady;
        bit    again_right;
        real   start_ns;
        real   done_ns;
        real   again_ns;
        real   top_mhz;
        int    toggles;
        int    edges_after;

        name = base_name(path);
        vco.load({root, "/", path}, ok, reason);
        if (!ok) begin
            check(1'b0, {"gated clock ", name, ": ", reason});
            return;
        end

        sleep();
        wake(phase_ns, STARTUP_NS, start_ns);
        wait_done(start_ns, done_ns);
        #0.001;
        gated_toggles = 0;
        quiet_edges   = 0;
        least_ns      = 0.0;
        watching      = done === 1'b1;
        tune_up(QUIET_NS);
        watching = 1'b0;
        @(negedge table_clk);
        tuned       = 1'b0;
        toggles     = gated_toggles;
        edges_after = quiet_edges;
        top_mhz     = (least_ns > 0.0) ? 1.0e3 / least_ns : 0.0;

        en = 1'b0;
        #(PULSE_NS);
        wake_now(start_ns);
        wait_done(start_ns, again_ns);
        hold_after(steady);
        again_right = again_ns > 0.0 && again_ns <= DONE_MAX_NS && code_right(code) && steady
                      && windows_seen == WINDOWS && count_misses == 0 && window_moves == 0;

        $sformat(what, "gated clock %s: en %0.1f ns after ref_clk, %0d toggles of the gated divided clock in %0.0f ns after done over %0d divided-clock edges up to %0.1f MHz, then after a %0.0f ns sleep code %0d against %s, done %0.1f ns, %0d windows",
                 name, phase_ns, toggles, QUIET_NS, edges_after, top_mhz, PULSE_NS, code,
                 expectation(), again_ns, windows_seen);
        check(done_ns > 0.0 && edges_after >= QUIET_EDGES && toggles == 0
              && top_mhz > 1.0e-6 * VCO_TOP_HZ / 8.0 - 1.0 && again_right, what);
    endtask

    // en swept across the reference period in fine steps
    task automatic sweep_case();
        real   done_ns;
        real   phase_ns;
        real   worst_ns;
        real   worst_phase;
        bit    right;
        bit    windows_right;
        bit    order_right;
        int    wrong;
        int    late;
        int    windows_wrong;
        int    orders_wrong;
        string what;
        worst_ns      = 0.0;
        worst_phase   = 0.0;
        wrong         = 0;
        late          = 0;
        windows_wrong = 0;
        orders_wrong  = 0;
        for (int k = 0; k <= SWEEP_PHASES; k++) begin
            phase_ns = (k == SWEEP_PHASES) ? 2.0 * REF_HALF_NS - 0.01
                                           : 0.01 + k * 2.0 * REF_HALF_NS / SWEEP_PHASES;
            search(phase_ns, STARTUP_NS, done_ns, right, windows_right, order_right);
            if (!right) wrong++;
            if (done_ns > DONE_MAX_NS) late++;
            if (!windows_right) windows_wrong++;
            if (!order_right)   orders_wrong++;
            if (done_ns > worst_ns) begin
                worst_ns    = done_ns;
                worst_phase = phase_ns;
            end
        end
        $sformat(what, "phase sweep: %0d phases, done %0.1f ns at worst (en %0.2f ns after ref_clk), wrong code or no done in %0d, late in %0d, windows off in %0d, order in %0d",
                 SWEEP_PHASES + 1, worst_ns, worst_phase, wrong, late, windows_wrong, orders_wrong);
        check(wrong + late + windows_wrong + orders_wrong == 0, what);
    endtask

    initial begin
        string root;
        string list;
        string line;
        string path;
        string reason;
        int    fd;
        int    tables;
        bit    ok;

        if (!$value$plusargs("root=%s", root))   root = ".";
        if (!$value$plusargs("tables=%s", list)) list = {root, "/tests/logic/tables.txt"};

        reset_case();

        // Tables
        tables = 0;
        fd     = $fopen(list, "r");
        if (fd == 0)
            check(1'b0, {"tables: missing list ", list});
        else begin
            while ($fgets(line, fd) != 0) begin
                path = "";
                if ($sscanf(line, "%s", path) != 1 || path.substr(0, 0) == "#") continue;
                table_cases(root, path);
                tables++;
            end
            $fclose(fd);
            check(tables > 0, $sformatf("tables: %0d listed in %s", tables, list));
        end

        // Gated clock on the model tables of the three corners
        gated_case(root, "tests/cases/model_table_tt.txt",   4.7);
        gated_case(root, "tests/cases/model_table_slow.txt", 9.3);
        gated_case(root, "tests/cases/model_table_fast.txt", 16.1);

        // Sequences on the typical table
        vco.load({root, "/tests/cases/logic_table_typical.txt"}, ok, reason);
        if (!ok)
            check(1'b0, {"sequences: ", reason});
        else begin
            no_clock_case();
            pulse_case(313.7);
            pulse_case(651.9);
            pulse_case(1004.2);
            pulse_case(1353.3);
            late_case(50.0);
            late_case(200.0);
            sweep_case();
            quiet_case(0.3, 1'b0);
            quiet_case(12.9, 1'b0);
            quiet_case(6.1, 1'b1);
        end

        check(unknowns == 0 && vco.unknown_codes == 0,
              $sformatf("unknowns: %0d output events with X or Z, %0d half periods at an unknown code",
                        unknowns, vco.unknown_codes));

        $display("%0d passed, %0d failed", passed, failed);
        $display("failures = %0d", failed);
        $finish;
    end

endmodule

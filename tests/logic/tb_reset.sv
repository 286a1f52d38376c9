// =============================================================================
// tb_reset.sv  Reset test of lo_cal for unknown outputs
// =============================================================================

`timescale 1ns / 1fs

module tb_reset;

    localparam int  RUNS        = 5;
    localparam real REF_HALF_NS = 10.0;
    localparam real DIV_HALF_NS = 0.755;
    localparam real SEARCH_NS   = 2000.0;

    // One lo_cal for each run, so every run starts from power-up
    logic [RUNS-1:0] en;
    logic [RUNS-1:0] ref_clk;
    logic [RUNS-1:0] div_clk;
    bit   [RUNS-1:0] ref_on;
    bit   [RUNS-1:0] div_on;
    wire  [3:0]      code  [RUNS];
    wire             hold  [RUNS];
    wire             done  [RUNS];
    wire  [8:0]      count [RUNS];

    int              unknown_total = 0;
    int              failed        = 0;

    for (genvar run = 0; run < RUNS; run++) begin : runs
        lo_cal dut (
            .ref_clk (ref_clk[run]),
            .en      (en[run]),
            .div_clk (div_clk[run]),
            .code    (code[run]),
            .hold    (hold[run]),
            .done    (done[run]),
            .count   (count[run])
        );

        initial begin
            ref_clk[run] = 1'b0;
            forever begin
                #(REF_HALF_NS);
                ref_clk[run] = ref_on[run] ? ~ref_clk[run] : 1'b0;
            end
        end

        initial begin
            div_clk[run] = 1'b0;
            forever begin
                #(DIV_HALF_NS);
                div_clk[run] = div_on[run] ? ~div_clk[run] : 1'b0;
            end
        end
    end

    // =========================================================================
    // Checks
    // =========================================================================

    function automatic logic [14:0] outputs(input int run);
        return {code[run], hold[run], done[run], count[run]};
    endfunction

    // Output bits that are X or Z at any of three samples after en falls
    task automatic judge(input int run, input string what);
        logic [14:0] bad;
        logic [14:0] sample;
        int          total;
        bad = '0;
        for (int k = 0; k < 3; k++) begin
            #(k == 0 ? 1.0 : 100.0);
            sample = outputs(run);
            for (int i = 0; i < 15; i++)
                if (sample[i] !== 1'b0 && sample[i] !== 1'b1) bad[i] = 1'b1;
        end
        total = $countones(bad);
        unknown_total += total;
        if (total == 0) begin
            $display("PASS  %s: outputs known", what);
        end else begin
            failed++;
            $display("FAIL  %s: %0d output bits unknown", what, total);
        end
    endtask

    // =========================================================================
    // Runs
    // =========================================================================

    initial begin
        en     = 'x;
        ref_on = '0;
        div_on = '0;
        #1;

        fork
            // Power-up with no clocks
            begin
                en[0] = 1'b0;
                judge(0, "power-up, no clocks");
            end

            // Power-up with both clocks running
            begin
                ref_on[1] = 1'b1;
                div_on[1] = 1'b1;
                #50;
                en[1] = 1'b0;
                judge(1, "power-up, clocks running");
            end

            // Sleep after a whole search
            begin
                ref_on[2] = 1'b1;
                div_on[2] = 1'b1;
                en[2]     = 1'b0;
                #50;
                en[2] = 1'b1;
                #(SEARCH_NS);
                en[2] = 1'b0;
                judge(2, "sleep after a search");
            end

            // Sleep mid-search with the clocks still running
            begin
                ref_on[3] = 1'b1;
                div_on[3] = 1'b1;
                en[3]     = 1'b0;
                #50;
                en[3] = 1'b1;
                #717.3;
                en[3] = 1'b0;
                judge(3, "sleep mid-search, clocks running");
            end

            // Sleep mid-search after both clocks stopped
            begin
                ref_on[4] = 1'b1;
                div_on[4] = 1'b1;
                en[4]     = 1'b0;
                #50;
                en[4] = 1'b1;
                #512.9;
                ref_on[4] = 1'b0;
                div_on[4] = 1'b0;
                #30;
                en[4] = 1'b0;
                judge(4, "sleep mid-search, clocks stopped");
            end
        join

        $display("%0d passed, %0d failed", RUNS - failed, failed);
        $display("reset_unknowns = %0d", unknown_total);
        $finish;
    end

endmodule

// =============================================================================
// search_tb.sv  lo_cal searching a frequency table, enable phase swept
// =============================================================================

`timescale 1ns / 1fs

module search_tb;

    localparam real REF_HALF_NS  = 10.0;
    localparam real SLEEP_NS     = 100.0;
    localparam real DONE_WAIT_NS = 3000.0;

    // The oscillator is taken to start at the specification's start-up limit
    localparam real STARTUP_NS   = 20.0;

    logic       ref_clk = 1'b0;
    logic       en;
    wire        div_clk;
    wire  [3:0] code;
    wire        hold;
    wire        done;
    wire  [8:0] count;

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
        .div_clk (div_clk)
    );

    always #(REF_HALF_NS) ref_clk = ~ref_clk;

    function automatic bit known(input logic [3:0] value);
        for (int i = 0; i < 4; i++)
            if (value[i] !== 1'b0 && value[i] !== 1'b1) return 1'b0;
        return 1'b1;
    endfunction

    initial begin
        string path;
        string reason;
        bit    ok;
        int    phases;
        int    unfinished;
        int    worst_code;
        real   phase_ns;
        real   start_ns;
        real   done_ns;
        real   residual;
        real   worst_done_ns;
        real   worst_residual;

        if (!$value$plusargs("table=%s", path))
            $fatal(1, "no +table=FILE given");
        if (!$value$plusargs("phases=%d", phases))
            phases = 20;
        if (phases < 10)
            $fatal(1, "at least 10 phases of en are needed, %0d given", phases);

        vco.load(path, ok, reason);
        if (!ok)
            $fatal(1, "%s", reason);

        en = 1'bx;
        #1;

        unfinished     = 0;
        worst_code     = -1;
        worst_done_ns  = 0.0;
        worst_residual = -1.0;

        // Phase sweep
        for (int k = 0; k < phases; k++) begin
            phase_ns = 0.05 + k * 2.0 * REF_HALF_NS / phases;

            en = 1'b0;
            #(SLEEP_NS);
            vco.startup_ns = STARTUP_NS;
            @(posedge ref_clk);
            #(phase_ns);
            en       = 1'b1;
            start_ns = $realtime;

            fork
                @(posedge done);
                #(DONE_WAIT_NS);
            join_any
            disable fork;

            if (done !== 1'b1 || !known(code)) begin
                unfinished++;
                $display("phase %6.3f ns: no done or no code after %0.0f ns", phase_ns, DONE_WAIT_NS);
                continue;
            end

            done_ns  = $realtime - start_ns;
            residual = vco.residual_steps(code);
            $display("phase %6.3f ns: code %2d, done %7.4f us, residual %6.4f steps",
                     phase_ns, code, done_ns / 1000.0, residual);
            if (done_ns > worst_done_ns) worst_done_ns = done_ns;
            if (residual > worst_residual) begin
                worst_residual = residual;
                worst_code     = code;
            end
        end

        $display("phases = %0d", phases);
        $display("unfinished = %0d", unfinished);
        $display("settle_us = %0.4f", worst_done_ns / 1000.0);
        $display("residual_steps = %0.4f", worst_residual);
        $display("final_code = %0d", worst_code);
        $finish;
    end

endmodule

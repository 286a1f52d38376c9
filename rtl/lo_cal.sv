// =============================================================================
// lo_cal.sv  Bank code search for the LC oscillator
// =============================================================================

`timescale 1ns / 1ps

module lo_cal (
    input  logic       ref_clk,
    input  logic       en,
    input  logic       div_clk,
    output logic [3:0] code,
    output logic       hold,
    output logic       done,
    output logic [8:0] count
);

    localparam int         WINDOWS        = 4;
    localparam int         WINDOW_PERIODS = 16;
    localparam int         PERIOD_BITS    = $clog2(WINDOW_PERIODS);
    localparam logic [8:0] TARGET         = 9'd211;
    localparam logic [3:0] CODE_START     = 4'b1000;

    // =========================================================================
    // Reference domain
    // =========================================================================

    logic                   ref_gated;
    logic [1:0]             ref_sync;
    logic                   ref_rst_n;
    logic [1:0]             running_sync;
    logic [PERIOD_BITS:0]   period;
    logic                   window;
    logic [2:0]             windows;
    logic [1:0]             finished_sync;
    logic                   finished;
    logic                   running;

    // Clock gate
    // A plain AND is used rather than a latch cell. A rise of en while ref_clk
    // is high clocks the domain once at an arbitrary time, which is harmless
    // because every flop but the reset synchroniser is still held in reset.
    assign ref_gated = ref_clk & en;

    // Reset synchroniser
    always_ff @(posedge ref_gated or negedge en)
        if (!en) ref_sync <= '0;
        else     ref_sync <= {ref_sync[0], 1'b1};

    assign ref_rst_n = ref_sync[1];

    // Clock-running report
    // Cleared by en itself rather than by ref_rst_n, so that a divided clock
    // that starts while the reset synchroniser runs adds no periods.
    always_ff @(posedge ref_gated or negedge en)
        if (!en) running_sync <= '0;
        else     running_sync <= {running_sync[0], running};

    // Window timer and done
    // Each window is 16 periods high and is followed by one guard period low,
    // in which the code changes and nothing is counted. The first window opens
    // only once the divided clock runs. The timer stops in the guard period
    // of the fourth window, so the window line stays low after the search.
    always_ff @(posedge ref_gated or negedge ref_rst_n)
        if (!ref_rst_n) begin
            period        <= '0;
            window        <= 1'b0;
            windows       <= '0;
            finished_sync <= '0;
        end else begin
            finished_sync <= {finished_sync[0], finished};
            if (running_sync[1] && windows != WINDOWS) begin
                period  <= (period == WINDOW_PERIODS) ? '0 : period + 1'b1;
                window  <= period != WINDOW_PERIODS;
                windows <= windows + (period == WINDOW_PERIODS);
            end
        end

    assign done = finished_sync[1];
    assign hold = ~done;

    // =========================================================================
    // Divided-clock domain
    // =========================================================================

    logic       div_gated;
    logic [1:0] div_sync;
    logic       div_rst_n;
    logic [2:0] window_sync;
    logic       restart;
    logic       window_close;

    logic [1:0] low;
    logic [6:0] high;
    logic [6:0] high_toggle;
    logic [6:0] ones_below;
    logic [6:0] ones_below_next;

    logic [1:0] snap_low;
    logic [6:0] snap_high;

    logic [5:0] stage;
    logic       keep;
    logic [3:0] trial;

    // Clock gate
    // Every register of this domain runs on div_gated, which the kit's latch
    // gate stops once finished is set. finished changes on a rising edge or,
    // through the clear, while the whole domain is held in reset, so the
    // enable is steady while div_clk is high. en clears finished and opens
    // the gate again for the next search.
    sg13g2_lgcp_1 div_gate (
        .CLK  (div_clk),
        .GATE (~finished),
        .GCLK (div_gated)
    );

    // Reset synchroniser
    always_ff @(posedge div_gated or negedge en)
        if (!en) div_sync <= '0;
        else     div_sync <= {div_sync[0], 1'b1};

    assign div_rst_n = div_sync[1];

    // Clock-running report to the reference domain
    always_ff @(posedge div_gated or negedge div_rst_n)
        if (!div_rst_n) running <= 1'b0;
        else            running <= 1'b1;

    // Window edge detector
    // Both edges of the window pass the same two flops, so the window seen
    // here has the reference length to within one divided-clock period.
    always_ff @(posedge div_gated or negedge div_rst_n)
        if (!div_rst_n) begin
            window_sync  <= '0;
            restart      <= 1'b0;
            window_close <= 1'b0;
        end else begin
            window_sync  <= {window_sync[1:0], window};
            restart      <= window_sync[1] & ~window_sync[2];
            window_close <= ~window_sync[1] & window_sync[2];
        end

    // Cycle counter
    // An upper bit toggles one cycle after the low pair wraps, from a
    // registered toggle that already holds the carry, so no path here is more
    // than two gates deep. ones_below is one cycle late, which is safe because
    // the upper bits change at most once in four cycles. The edge cycle
    // belongs to the new window, so the counter restarts at 1.
    always_comb begin
        ones_below_next[0] = 1'b1;
        for (int i = 1; i < 7; i++)
            ones_below_next[i] = ones_below_next[i-1] & high[i-1];
    end

    always_ff @(posedge div_gated or negedge div_rst_n)
        if (!div_rst_n) begin
            low         <= '0;
            high        <= '0;
            high_toggle <= '0;
            ones_below  <= 7'b000_0001;
        end else begin
            low[0]      <= restart | ~low[0];
            low[1]      <= ~restart & (low[1] ^ low[0]);
            high        <= {7{~restart}} & (high ^ high_toggle);
            high_toggle <= {7{~restart & low[1] & low[0]}} & ones_below;
            ones_below  <= ones_below_next;
        end

    // Window snapshot
    // A toggle still pending in high_toggle is the wrap of the window's last
    // cycles, so the upper bits are taken with it applied. This is the value
    // that high takes next, so the count needs no adder.
    always_ff @(posedge div_gated or negedge div_rst_n)
        if (!div_rst_n) begin
            snap_low  <= '0;
            snap_high <= '0;
        end else if (window_close) begin
            snap_low  <= low;
            snap_high <= high ^ high_toggle;
        end

    // Search sequencer
    // stage[0] forms the count, stage[1] compares it, stage[2] closes the next
    // trial bit and stage[5] opens the rejected bit. The three cycles between
    // close and open keep the bank from passing through a lower code.
    always_ff @(posedge div_gated or negedge div_rst_n)
        if (!div_rst_n) begin
            stage    <= '0;
            count    <= '0;
            keep     <= 1'b0;
            trial    <= CODE_START;
            code     <= CODE_START;
            finished <= 1'b0;
        end else begin
            stage <= {stage[4:0], window_close & ~finished};

            if (stage[0]) count <= {snap_high, snap_low};
            if (stage[1]) keep  <= count >= TARGET;
            if (stage[2]) code  <= code | (trial >> 1);

            if (stage[5]) begin
                if (!keep) code <= code & ~trial;
                trial    <= trial >> 1;
                finished <= trial[0];
            end
        end

endmodule

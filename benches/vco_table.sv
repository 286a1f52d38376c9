// =============================================================================
// vco_table.sv  Divided clock from a frequency-per-code table
// =============================================================================

`timescale 1ns / 1fs

module vco_table (
    input  logic       en,
    input  logic [3:0] code,
    output logic       div_clk
);

    localparam int  CODES     = 16;
    localparam real DIVIDE    = 8.0;
    localparam real TARGET_HZ = 5.3e9;
    localparam real WINDOW_S  = 320e-9;

    real   frequency_hz [0:CODES-1];

    // Start-up and presence, set by the bench between runs
    real   startup_ns    = 15.0;
    bit    present       = 1'b1;

    bit    running       = 1'b0;
    int    wakes         = 0;
    int    unknown_codes = 0;
    int    held_code     = 8;

    initial div_clk = 1'b0;

    // =========================================================================
    // Table file
    // =========================================================================

    // Lines starting with # are comments, then exactly 16 lines "code hz" for
    // codes 0 to 15 in order. Blank lines are allowed, anything else is an
    // error, so a damaged table never runs.
    task automatic load(input string path, output bit ok, output string reason);
        int    fd;
        int    rows;
        int    fields;
        int    number;
        real   value;
        string line;
        string extra;

        ok     = 1'b0;
        rows   = 0;
        reason = "";

        fd = $fopen(path, "r");
        if (fd == 0) begin
            reason = {"missing file ", path};
            return;
        end

        while ($fgets(line, fd) != 0) begin
            if (blank(line) || first_char(line) == "#")
                continue;
            extra  = "";
            fields = $sscanf(line, "%d %f %s", number, value, extra);
            if (fields != 2 || rows >= CODES || number != rows || !(value > 0.0)) begin
                $sformat(reason, "bad line %0d of codes in %s", rows, path);
                $fclose(fd);
                return;
            end
            frequency_hz[rows] = value;
            rows++;
        end
        $fclose(fd);

        if (rows != CODES) begin
            $sformat(reason, "%0d codes in %s, 16 expected", rows, path);
            return;
        end
        ok = 1'b1;
    endtask

    function automatic bit blank(input string line);
        for (int i = 0; i < line.len(); i++)
            if (line[i] != " " && line[i] != "\t" && line[i] != "\n" && line[i] != "\r")
                return 1'b0;
        return 1'b1;
    endfunction

    function automatic string first_char(input string line);
        for (int i = 0; i < line.len(); i++)
            if (line[i] != " " && line[i] != "\t")
                return line.substr(i, i);
        return "";
    endfunction

    // =========================================================================
    // Table figures
    // =========================================================================

    // Count of one window at a code, as a real number of divided cycles
    function automatic real window_count(input int bank);
        return frequency_hz[bank] * WINDOW_S / DIVIDE;
    endfunction

    // Highest code whose count reaches the target, or 0 when none does
    function automatic int highest_code(input real target);
        for (int bank = CODES - 1; bank >= 0; bank--)
            if (window_count(bank) >= target) return bank;
        return 0;
    endfunction

    // Neighbour on the side of the target, turned inward at either end
    function automatic int neighbour(input int bank);
        int other;
        other = (frequency_hz[bank] > TARGET_HZ) ? bank + 1 : bank - 1;
        if (other > CODES - 1) other = bank - 1;
        if (other < 0)         other = bank + 1;
        return other;
    endfunction

    function automatic real residual_steps(input int bank);
        real step;
        step = frequency_hz[bank] - frequency_hz[neighbour(bank)];
        if (step < 0.0) step = -step;
        if (step == 0.0) return 1.0e9;
        return ((frequency_hz[bank] > TARGET_HZ) ? frequency_hz[bank] - TARGET_HZ
                                                 : TARGET_HZ - frequency_hz[bank]) / step;
    endfunction

    // =========================================================================
    // Oscillator and divider
    // =========================================================================

    // Start-up
    // A wake is cancelled by a later fall of en, so a short sleep restarts the
    // oscillator from scratch rather than letting it run on.
    task automatic wake();
        int ticket;
        wakes  = wakes + 1;
        ticket = wakes;
        #(startup_ns);
        if (en === 1'b1 && present && ticket == wakes)
            running = 1'b1;
    endtask

    always @(posedge en) fork wake(); join_none

    always @(negedge en) begin
        running = 1'b0;
        wakes   = wakes + 1;
    end

    // Half periods follow the code at their start
    // An unknown code keeps the last known one and is counted.
    function automatic real half_period_ns();
        bit known;
        known = 1'b1;
        for (int i = 0; i < 4; i++)
            if (code[i] !== 1'b0 && code[i] !== 1'b1) known = 1'b0;
        if (known)
            held_code = code;
        else
            unknown_codes++;
        return 0.5e9 * DIVIDE / frequency_hz[held_code];
    endfunction

    initial forever begin
        @(posedge running);
        while (running) begin
            #(half_period_ns());
            div_clk = running ? ~div_clk : 1'b0;
        end
        div_clk = 1'b0;
    end

endmodule

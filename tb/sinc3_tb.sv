// ============================================================================
// sinc3_tb.sv    Self-checking sinc3 testbench around the modulator model
// ============================================================================
`timescale 1ns / 1ps

module sinc3_tb;

    // ------------------------------------------------------------------------
    // Record
    // ------------------------------------------------------------------------
    localparam int      RATIO       = 32;
    localparam int      WIDTH       = 16;
    localparam int      TAPS        = 3 * RATIO - 2;
    localparam int      MIDSCALE    = RATIO * RATIO * RATIO / 2;
    localparam realtime PERIOD      = 62500.0;
    localparam real     CLOCK_HZ    = 16000.0;
    localparam real     TONE_HZ     = 78.125;
    localparam real     TONE_DBFS   = -4.0;
    localparam real     STEP_LEVEL  = 0.9;

    // A word registered at rising edge k after reset holds the bits sampled
    // at edges k-3 (tap 0) to k-96 (tap 93). The second and third integrators
    // each add a clock, and the combs read the third one before the edge.
    localparam int      LATENCY     = 3;

    // Rising edges, counted from 1, that sample each part of the stimulus
    localparam int      RESET_END   = 4;
    localparam int      TONE_END    = RESET_END + 8192;
    localparam int      HIGH_END    = TONE_END + 73728;
    localparam int      LOW_END     = HIGH_END + 2048;
    localparam int      RAMP_END    = LOW_END + 4096;
    localparam int      LAST_EDGE   = RAMP_END + 2 * RATIO;

    // Mid-record resets: one in the middle of a word, and one single edge
    // on which the filter would register a word
    localparam int      MID_RESET   = RESET_END + 128 * RATIO + 13;
    localparam int      MID_CLOCKS  = 5;
    localparam int      WORD_RESET  = MID_RESET + MID_CLOCKS - 1 + 64 * RATIO;

    // The high level is long enough for the first integrator to wrap after
    // the last reset. DC words are judged once their window lies on the level,
    // and the ideal loop itself reads 0.009 FS low there, from its resonator.
    localparam int      DC_SETTLE   = 4 * RATIO;
    localparam real     DC_ERROR    = 0.05;
    localparam int      MAX_REPORTS = 10;

    // ------------------------------------------------------------------------
    // Clock, model and filter
    // ------------------------------------------------------------------------
    logic                    clk   = 1'b0;
    logic                    rst_n = 1'b0;
    real                     u     = 0.0;
    logic                    dout;
    real                     y1, y2;
    logic signed [WIDTH-1:0] data;
    logic                    valid;

    always #(PERIOD / 2) clk = ~clk;

    ponsig_model #(.PARAMS("")) model (
        .clk  (clk),
        .u    (u),
        .dout (dout),
        .y1   (y1),
        .y2   (y2)
    );

    sinc3 #(.RATIO(RATIO), .WIDTH(WIDTH)) dut (
        .clk   (clk),
        .rst_n (rst_n),
        .dout  (dout),
        .data  (data),
        .valid (valid)
    );

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------
    int  edge_count = 0;
    real tone_amplitude;

    initial tone_amplitude = 10.0 ** (TONE_DBFS / 20.0);

    function automatic real level_at(input int count);
        if (count < TONE_END)
            return tone_amplitude * $sin(2.0 * 3.141592653589793 * TONE_HZ * count / CLOCK_HZ);
        else if (count < HIGH_END)
            return STEP_LEVEL;
        else if (count < LOW_END)
            return -STEP_LEVEL;
        else if (count < RAMP_END)
            return STEP_LEVEL * (2.0 * (count - LOW_END) / (RAMP_END - LOW_END) - 1.0);
        else
            return 0.0;
    endfunction

    function automatic logic reset_on(input int count);
        return count <= RESET_END
            || (count >= MID_RESET && count < MID_RESET + MID_CLOCKS)
            || count == WORD_RESET;
    endfunction

    // Each value is set just after a rising edge for the bit and reset that
    // the next edge samples. The model reads u at the falling edge between.
    always @(posedge clk) begin
        edge_count <= edge_count + 1;
        rst_n      <= !reset_on(edge_count + 2);
        u          <= level_at(edge_count + 2);
    end

    // ------------------------------------------------------------------------
    // Reference kernel: three 32-tap boxcars convolved, 94 taps
    // ------------------------------------------------------------------------
    int kernel [TAPS];

    initial begin
        int box [RATIO];
        int pair [2 * RATIO - 1];

        foreach (box[i]) box[i] = 1;
        foreach (pair[i]) pair[i] = 0;
        foreach (kernel[i]) kernel[i] = 0;
        for (int i = 0; i < RATIO; i++)
            for (int j = 0; j < RATIO; j++)
                pair[i + j] += box[i] * box[j];
        for (int i = 0; i < 2 * RATIO - 1; i++)
            for (int j = 0; j < RATIO; j++)
                kernel[i + j] += pair[i] * box[j];
    end

    // ------------------------------------------------------------------------
    // Bits as the filter samples them
    // ------------------------------------------------------------------------
    logic [TAPS+LATENCY-1:0] history    = '0;
    int                      since      = 0;
    int                      ones       = 0;
    logic                    wrapped    = 1'b0;
    logic                    in_reset   = 1'b1;
    logic                    reset_seen = 1'b0;
    int                      failures   = 0;
    int                      checked    = 0;
    int                      reports    = 0;

    task automatic fail(input string what);
        failures++;
        if (reports < MAX_REPORTS)
            $display("sinc3_tb: edge %0d: %s", edge_count, what);
        reports++;
    endtask

    always @(posedge clk) begin
        if (reset_seen && ($isunknown(data) || $isunknown(valid)))
            fail($sformatf("unknown output, data %b valid %b", data, valid));

        if (!rst_n) begin
            if (edge_count == WORD_RESET - 1 && (since + 1) % RATIO != 0)
                $fatal(1, "sinc3_tb: the single-edge reset misses a word edge");
            history    <= '0;
            since      <= 0;
            ones       <= 0;
            reset_seen <= 1'b1;
        end else begin
            if ($isunknown(dout))
                $fatal(1, "sinc3_tb: model bit unknown at edge %0d", edge_count + 1);
            history <= {history[TAPS+LATENCY-2:0], dout};
            since   <= since + 1;
            ones    <= ones + dout;
            if (ones + dout == 2 ** WIDTH)
                wrapped <= 1'b1;
        end
        in_reset <= !rst_n;
    end

    // ------------------------------------------------------------------------
    // Word checks, half a clock after each edge
    // ------------------------------------------------------------------------
    int  dc_words [2] = '{0, 0};
    real dc_sum   [2] = '{0.0, 0.0};

    always @(negedge clk) begin
        logic word_due;
        int   expected;
        int   side;

        if (reset_seen) begin
            word_due = !in_reset && since != 0 && since % RATIO == 0;

            if (valid !== word_due) begin
                fail($sformatf("valid %b, word due %b", valid, word_due));
            end else if (word_due) begin
                expected = -MIDSCALE;
                for (int i = 0; i < TAPS; i++)
                    expected += kernel[i] * history[i + LATENCY];
                checked++;
                if (data !== WIDTH'(expected))
                    fail($sformatf("data %0d, expected %0d", data, expected));

                side = edge_count >= HIGH_END;
                if ((edge_count >= TONE_END + DC_SETTLE && edge_count < HIGH_END)
                        || (edge_count >= HIGH_END + DC_SETTLE && edge_count < LOW_END)) begin
                    dc_words[side]++;
                    dc_sum[side] += real'(data) / MIDSCALE;
                end
            end
        end
    end

    // ------------------------------------------------------------------------
    // End of record
    // ------------------------------------------------------------------------
    // The two DC levels also guard the model's bits: a stuck or inverted
    // stream would pass the word checks alone.
    initial begin
        real level;
        real mean;

        wait (edge_count == LAST_EDGE);
        @(negedge clk);
        #1;
        if (!wrapped)
            $fatal(1, "sinc3_tb: the first integrator never wrapped");
        for (int i = 0; i < 2; i++) begin
            level = i == 0 ? STEP_LEVEL : -STEP_LEVEL;
            mean  = dc_words[i] == 0 ? 0.0 : dc_sum[i] / dc_words[i];
            if (dc_words[i] == 0 || mean > level + DC_ERROR || mean < level - DC_ERROR)
                fail($sformatf("DC mean %0.4f over %0d words at %0.2f", mean, dc_words[i], level));
        end
        $display("failures = %0d", failures);
        $display("checked = %0d", checked);
        $finish;
    end

    // Watchdog, counted in clocks
    initial begin
        #((LAST_EDGE + 100) * PERIOD);
        $fatal(1, "sinc3_tb: record did not end");
    end

endmodule

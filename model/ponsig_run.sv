// ============================================================================
// ponsig_run.sv    Model harness, input record in and bits out
// ============================================================================
`timescale 1ns / 1ps

module ponsig_run #(
    parameter PARAMS   = "",
    parameter STIMULUS = "u.txt",
    parameter RECORD   = "bits.txt"
);

    localparam real HALF_PERIOD = 31250.0;

    logic clk = 1'b1;
    real  u   = 0.0;
    logic dout;
    real  y1, y2;

    ponsig_model #(.PARAMS(PARAMS)) dut (
        .clk  (clk),
        .u    (u),
        .dout (dout),
        .y1   (y1),
        .y2   (y2)
    );

    // One line a clock: the bit, and y1 and y2 as the decision saw them
    initial begin : run
        int  input_file, output_file, count;
        real value, seen1, seen2;

        input_file  = $fopen(STIMULUS, "r");
        output_file = $fopen(RECORD, "w");
        if (input_file == 0 || output_file == 0)
            $fatal(1, "ponsig_run: cannot open %s or %s", STIMULUS, RECORD);

        while (!$feof(input_file)) begin
            count = $fscanf(input_file, "%f\n", value);
            if (count != 1) $fatal(1, "ponsig_run: bad line in %s", STIMULUS);
            u     = value;
            seen1 = y1;
            seen2 = y2;
            #HALF_PERIOD clk = 1'b0;
            #1 $fwrite(output_file, "%0d %.17g %.17g\n", dout ? 1 : -1, seen1, seen2);
            #(HALF_PERIOD - 1) clk = 1'b1;
        end

        $fclose(output_file);
        $finish;
    end

endmodule

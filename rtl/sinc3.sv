// ============================================================================
// sinc3.sv    Sinc3 decimate-by-32 filter for the bitstream
// ============================================================================
// The integrators wrap modulo 2^16, which the combs undo exactly, because the
// output range 0 to 32^3 = 32768 fits in the register width (Hogenauer).

module sinc3 #(
    parameter int RATIO = 32,
    parameter int WIDTH = 16
) (
    input  logic                    clk,
    input  logic                    rst_n,
    input  logic                    dout,
    output logic signed [WIDTH-1:0] data,
    output logic                    valid
);

    localparam int COUNT_BITS = $clog2(RATIO);
    localparam logic [WIDTH-1:0] MIDSCALE = WIDTH'(RATIO * RATIO * RATIO / 2);

    logic [COUNT_BITS-1:0] count;
    logic [WIDTH-1:0]      integ1, integ2, integ3;
    logic [WIDTH-1:0]      delay1, delay2, delay3;
    logic [WIDTH-1:0]      comb1, comb2, comb3;

    // ------------------------------------------------------------------------
    // Integrators at the bit rate
    // ------------------------------------------------------------------------
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            integ1 <= '0;
            integ2 <= '0;
            integ3 <= '0;
        end else begin
            integ1 <= integ1 + WIDTH'(dout);
            integ2 <= integ2 + integ1;
            integ3 <= integ3 + integ2;
        end
    end

    // ------------------------------------------------------------------------
    // Decimation counter
    // ------------------------------------------------------------------------
    always_ff @(posedge clk) begin
        if (!rst_n)
            count <= '0;
        else
            count <= count + 1'b1;
    end

    // ------------------------------------------------------------------------
    // Combs at the output rate
    // ------------------------------------------------------------------------
    assign comb1 = integ3 - delay1;
    assign comb2 = comb1 - delay2;
    assign comb3 = comb2 - delay3;

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            delay1 <= '0;
            delay2 <= '0;
            delay3 <= '0;
            data   <= '0;
            valid  <= 1'b0;
        end else begin
            valid <= (count == COUNT_BITS'(RATIO - 1));
            if (count == COUNT_BITS'(RATIO - 1)) begin
                delay1 <= integ3;
                delay2 <= comb1;
                delay3 <= comb2;
                data   <= comb3 - MIDSCALE;
            end
        end
    end

endmodule

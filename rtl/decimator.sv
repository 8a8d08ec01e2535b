module decimator #(
    parameter int RESET_CYCLES = 2
) (
    input  logic        clk,
    input  logic        pd,
    input  logic        bitstream,
    output logic [21:0] word,
    output logic        strobe,
    output logic        ready,
    output logic        first
);

    localparam int OSR_BITS = 7;
    localparam int WIDTH = 3 * OSR_BITS + 1;
    localparam int WINDOW = 3 * ((1 << OSR_BITS) - 1) + 1;

    // Words close on the phase of bit WINDOW - 1 after the release of rst, so the third
    // word holds exactly the first WINDOW bits.
    localparam logic [OSR_BITS-1:0] CLOSE = OSR_BITS'(WINDOW - 1);

    localparam int WAKE_BITS = $clog2(RESET_CYCLES + 2);

    logic [WAKE_BITS-1:0] wake;
    logic [OSR_BITS-1:0] phase;
    logic [1:0] words;
    logic closes;

    logic [WIDTH-1:0] integrator1, integrator2, integrator3;
    logic [WIDTH-1:0] sum1, sum2, sum3;
    logic [WIDTH-1:0] comb1_delay, comb2_delay, comb3_delay;
    logic [WIDTH-1:0] difference1, difference2, difference3;

    assign closes = phase == CLOSE;

    // integrators, wrapping
    assign sum1 = integrator1 + WIDTH'(bitstream);
    assign sum2 = integrator2 + sum1;
    assign sum3 = integrator3 + sum2;

    // combs at the output rate
    assign difference1 = sum3 - comb1_delay;
    assign difference2 = difference1 - comb2_delay;
    assign difference3 = difference2 - comb3_delay;

    // The bit is taken on the falling edge, half a cycle from the comparator's decision
    // on the rising edge, so its delay never meets the sampling edge. pd clears
    // everything without a clock, because the clock may be stopped in power-down.
    always_ff @(negedge clk or posedge pd)
        if (pd) begin
            wake <= '0;
            phase <= '0;
            words <= '0;
            integrator1 <= '0;
            integrator2 <= '0;
            integrator3 <= '0;
            comb1_delay <= '0;
            comb2_delay <= '0;
            comb3_delay <= '0;
            word <= '0;
            strobe <= 1'b0;
            ready <= 1'b0;
            first <= 1'b0;
        end else if (wake != WAKE_BITS'(RESET_CYCLES)) begin
            wake <= wake + 1'b1;
        end else begin
            integrator1 <= sum1;
            integrator2 <= sum2;
            integrator3 <= sum3;
            phase <= phase + 1'b1;
            strobe <= closes;

            if (closes) begin
                comb1_delay <= sum3;
                comb2_delay <= difference1;
                comb3_delay <= difference2;
                word <= difference3;
                first <= words == 2'd2;
                ready <= ready | (words == 2'd2);
                if (words != 2'd3)
                    words <= words + 1'b1;
            end
        end

endmodule

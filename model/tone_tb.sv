`timescale 1ns / 1ps

module tb;

    localparam real PERIOD = 500.0;
    localparam real HALF_SCALE = 0.45;
    localparam real PI = 3.14159265358979;

    real vinp, vinn;
    real vrefp = 1.25;
    real vrefn = 0.35;
    logic clk = 1'b0;
    logic pd = 1'b1;
    logic chop = 1'b0;
    wire dout, doutb;

    integer cycles = 65536;
    integer tone_bin = 79;
    real amplitude = 0.0;
    real dc = 0.0;
    real offset = 0.0;
    integer chopped = 0;
    integer counted = 0;
    integer bits;
    real started;

    biesd2 dut (.vinp(vinp), .vinn(vinn), .vrefp(vrefp), .vrefn(vrefn),
                .clk(clk), .pd(pd), .chop(chop), .dout(dout), .doutb(doutb));

    // offset delays the tone's start by that many clock periods
    function automatic real signal(input real t);
        signal = dc + amplitude * $sin(2.0 * PI * tone_bin * (t - started - offset * PERIOD) / (cycles * PERIOD));
    endfunction

    initial begin
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("tone_bin=%d", tone_bin));
        void'($value$plusargs("amplitude=%f", amplitude));
        void'($value$plusargs("dc=%f", dc));
        void'($value$plusargs("offset=%f", offset));
        void'($value$plusargs("chop=%d", chopped));
        if (chopped != 0 && chopped != 1) begin
            $display("+chop=%0d is neither 0 nor 1", chopped);
            $fatal(1);
        end
        chop = chopped == 1;
        bits = $fopen("bits.txt", "w");
        if (bits == 0) begin
            $display("bits.txt can't be written");
            $fatal(1);
        end
        started = 0.0;
        vinp = 0.8 + HALF_SCALE * signal(0.0);
        vinn = 0.8 - HALF_SCALE * signal(0.0);
    end

    // 2 MHz, first rising edge at 250 ns; pd falls 0.1 us after a falling edge, as in the dc deck
    always #(PERIOD / 2) clk = ~clk;

    initial #1100 pd = 1'b0;

    // the input is set a half period ahead, at the sampling instant
    always @(posedge clk) begin
        vinp = 0.8 + HALF_SCALE * signal($realtime + PERIOD / 2);
        vinn = 0.8 - HALF_SCALE * signal($realtime + PERIOD / 2);
    end

    // counted cycles start at the edge where rst is released
    always @(negedge clk)
        if (!pd && !dut.rst) begin
            $fdisplay(bits, "%0d", dout);
            counted = counted + 1;
            if (counted == cycles) begin
                $fclose(bits);
                $finish;
            end
        end

endmodule

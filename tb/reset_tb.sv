`timescale 1ns / 1ps

module reset_tb;

    localparam real PERIOD = 500.0;

    // undriven until the bench takes them
    logic clk;
    logic pd;
    logic bitstream;

    wire [21:0] word;
    wire strobe, ready, first;

    logic running = 1'b1;
    logic armed = 1'b0;
    int unknowns = 0;
    int checks = 0;
    int seed = 3;

    decimator dut (
        .clk(clk), .pd(pd), .bitstream(bitstream),
        .word(word), .strobe(strobe), .ready(ready), .first(first)
    );

    task automatic check(input string when);
        checks++;
        if ($isunknown({word, strobe, ready, first})) begin
            if (unknowns < 20)
                $display("unknown output at %0.1f ns, %s: word %h strobe %b ready %b first %b",
                         $realtime, when, word, strobe, ready, first);
            unknowns++;
        end
    endtask

    // every clock edge once pd has been asserted, after the registers have moved
    always @(clk)
        if (armed)
            #1 check(clk ? "rising edge" : "falling edge");

    always @(negedge clk)
        if (pd === 1'b0)
            bitstream <= $random(seed);

    initial begin
        #20 pd = 1'b1;
        #1 armed = 1'b1;
        check("pd raised at power-up");

        #30 clk = 1'b0;
        fork
            forever #(PERIOD / 2) if (running) clk = ~clk;
        join_none

        #(2 * PERIOD) bitstream = 1'b1;
        #(3 * PERIOD + 100) pd = 1'b0;
        repeat (800) @(posedge clk);

        // power-down with the clock running
        #100 pd = 1'b1;
        #1 check("pd raised, clock running");
        repeat (5) @(posedge clk);
        #100 pd = 1'b0;
        repeat (600) @(posedge clk);

        // power-down with the clock stopped
        @(negedge clk);
        running = 1'b0;
        #(PERIOD) pd = 1'b1;
        #1 check("pd raised, clock stopped");
        #(4 * PERIOD) check("clock stopped");

        if (checks < 2 * (800 + 600))
            $fatal(1, "only %0d checks ran", checks);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule

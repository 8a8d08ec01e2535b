`timescale 1ns / 1ps

module decimator_tb;

    localparam real PERIOD = 500.0;
    localparam real HALF_SCALE = 0.45;
    localparam real PI = 3.14159265358979;
    localparam int OSR = 128;
    localparam int WINDOW = 3 * (OSR - 1) + 1;
    localparam int RESET_CYCLES = 2;
    localparam int FULL_WORD = OSR * OSR * OSR;
    localparam int MAX_CYCLES = 4096;
    localparam int MAX_REPORTS = 20;

    // a word closes on the newest bit of its window; the first whole window is bits 0 to WINDOW - 1
    localparam int FIRST_VALID = WINDOW - 1;
    localparam int FIRST_CLOSE = FIRST_VALID % OSR;

    // DC words must lie within this share of full scale of their input
    localparam real DC_TOLERANCE = 0.01;

    real vinp, vinn;
    real vrefp = 1.25;
    real vrefn = 0.35;
    logic clk = 1'b0;
    logic running = 1'b1;
    logic pd = 1'b1;
    wire dout, doutb;

    wire [21:0] word;
    wire strobe, ready, first;

    real level = 0.0;
    real amplitude = 0.0;
    real frequency = 0.0;
    real started = 0.0;

    int weights[WINDOW];
    logic samples[MAX_CYCLES];
    int failures = 0;

    biesd2 #(.SEED(7)) modulator (
        .vinp(vinp), .vinn(vinn), .vrefp(vrefp), .vrefn(vrefn),
        .clk(clk), .pd(pd), .chop(1'b0), .dout(dout), .doutb(doutb)
    );

    decimator #(.RESET_CYCLES(RESET_CYCLES)) dut (
        .clk(clk), .pd(pd), .bitstream(dout),
        .word(word), .strobe(strobe), .ready(ready), .first(first)
    );

    function automatic real signal(input real t);
        signal = level + amplitude * $sin(2.0 * PI * frequency * (t - started) * 1e-9);
    endfunction

    function automatic int reference(input int newest);
        reference = 0;
        for (int j = 0; j < WINDOW && j <= newest; j++)
            reference += weights[j] * int'(samples[newest - j]);
    endfunction

    function automatic void fail(input string what);
        failures++;
        if (failures <= MAX_REPORTS)
            $display("fail at %0.1f ns: %s", $realtime, what);
        else if (failures == MAX_REPORTS + 1)
            $display("further failures not shown");
    endfunction

    // outputs while pd is high or before the first counted cycle
    task automatic expect_cleared(input string when);
        if (word !== '0 || strobe !== 1'b0 || ready !== 1'b0 || first !== 1'b0)
            fail($sformatf("%s: outputs %h %b %b %b, expected cleared", when, word, strobe, ready, first));
    endtask

    // 2 MHz, stopped low while running is low
    always #(PERIOD / 2) if (running) clk = ~clk;

    // the input is set a half period ahead, at the sampling instant
    always @(posedge clk) begin
        vinp = 0.8 + HALF_SCALE * signal($realtime + PERIOD / 2);
        vinn = 0.8 - HALF_SCALE * signal($realtime + PERIOD / 2);
    end

    // One wake-up and conversion, entered with pd high. Bits are recorded at every falling
    // edge from the release of rst, and the outputs are checked half a cycle later.
    task automatic convert(input string name, input int cycles, input bit stopped);
        int words;
        bit closes;
        logic [21:0] held;
        real error;

        started = $realtime;
        pd = 1'b0;
        if (stopped)
            fork
                #(4 * PERIOD) running = 1'b1;
            join_none

        @(negedge clk);
        #1 expect_cleared({name, ", enable edge"});
        repeat (RESET_CYCLES) @(posedge clk);

        words = 0;
        held = '0;
        for (int k = 0; k < cycles; k++) begin
            @(negedge clk);
            samples[k] = dout;
            @(posedge clk);

            closes = k >= FIRST_CLOSE && (k - FIRST_CLOSE) % OSR == 0;
            if (strobe !== closes)
                fail($sformatf("%s, cycle %0d: strobe %b, expected %b", name, k, strobe, closes));
            if (ready !== (k >= FIRST_VALID))
                fail($sformatf("%s, cycle %0d: ready %b", name, k, ready));
            if (first !== (k >= FIRST_VALID && k < FIRST_VALID + OSR))
                fail($sformatf("%s, cycle %0d: first %b", name, k, first));

            if (closes) begin
                held = 22'(reference(k));
                words++;
                error = 2.0 * word / FULL_WORD - 1.0 - level;
                if (amplitude == 0.0 && k >= FIRST_VALID && (error > DC_TOLERANCE || error < -DC_TOLERANCE))
                    fail($sformatf("%s, word %0d: %0d is off its DC input", name, words, word));
            end
            if (word !== held)
                fail($sformatf("%s, cycle %0d: word %0d, reference %0d", name, k, word, held));
        end

        if (words < 3)
            fail($sformatf("%s: only %0d words in %0d cycles", name, words, cycles));
    endtask

    // power-down with the clock running, checked before any clock edge
    task automatic power_down(input string name);
        @(negedge clk);
        #100 pd = 1'b1;
        #1 expect_cleared({name, ", pd raised"});
        repeat (4) @(posedge clk);
        expect_cleared({name, ", power-down"});
    endtask

    initial begin
        int twice[2 * OSR - 1];

        // sinc3 weights, three boxcars convolved
        foreach (twice[j]) begin
            twice[j] = 0;
            for (int i = 0; i < OSR; i++)
                if (j - i >= 0 && j - i < OSR)
                    twice[j]++;
        end
        foreach (weights[j]) begin
            weights[j] = 0;
            for (int i = 0; i < OSR; i++)
                if (j - i >= 0 && j - i < 2 * OSR - 1)
                    weights[j] += twice[j - i];
        end

        vinp = 0.8;
        vinn = 0.8;
        repeat (4) @(posedge clk);
        expect_cleared("power-up");

        // DC inputs
        level = -0.45;
        convert("dc -0.45", 1024, 1'b0);
        power_down("dc -0.45");

        level = 0.05;
        convert("dc 0.05", 1024, 1'b0);
        power_down("dc 0.05");

        level = 0.55;
        convert("dc 0.55", 1024, 1'b0);
        power_down("dc 0.55");

        // -6 dBFS sine at 1.953 kHz, three periods
        level = 0.0;
        amplitude = 0.5;
        frequency = 1.0e9 / (1024 * PERIOD);
        convert("sine", 3072, 1'b0);
        amplitude = 0.0;

        // pd raised and released with the clock stopped, then a DC conversion
        @(negedge clk);
        running = 1'b0;
        #(2 * PERIOD) pd = 1'b1;
        #1 expect_cleared("clock stopped, pd raised");
        #(4 * PERIOD) expect_cleared("clock stopped, power-down");
        level = 0.05;
        convert("clock stopped", 1024, 1'b1);
        power_down("clock stopped");

        $display("failures = %0d", failures);
        $finish;
    end

endmodule

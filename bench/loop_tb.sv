// SAR loop testbench against the model

`timescale 1ns / 1ps

module loop_tb;

    logic       rst_n = 1'b1;
    logic       clk = 1'b0;
    logic       track = 1'b0;
    logic       ready = 1'b0;
    logic       dout = 1'b0;
    logic       valid;
    logic       done;
    logic [9:0] code;
    logic [9:0] trial;

    int mismatches = 0;
    int conversions = 0;
    int codes = 0;
    bit seen [1024];

    kei_split_digital dut (
        .rst_n (rst_n),
        .clk   (clk),
        .track (track),
        .ready (ready),
        .dout  (dout),
        .valid (valid),
        .code  (code),
        .done  (done),
        .trial (trial)
    );

    kei_split_model model ();

    // Run CLK at 1 MHz, high while tracking, with TRACK 3 ns behind it as in the clock generator
    always #500 clk = ~clk;
    always @(clk) track <= #3 clk;

    // Decide on the trial code that the loop drives, as the comparator would
    // DOUT settles 8 ns after READY falls and 2 ns ahead of the next rise, a 15 ns READY period.
    task automatic decide(input real held);
        #8 dout = model.decide(held, trial);
        #2 ready = 1'b1;
        #5 ready = 1'b0;
    endtask

    // Convert one input with READY until DONE, and compare the captured code with the model
    task automatic check_conversion(input real x);
        real        held;
        logic [9:0] expected;
        int         strobes = 0;

        @(negedge track);
        held = model.sample(x, 0.0);
        model.convert(x, 0.0, expected);

        // The latch clock stops at DONE, and the cap only bounds a loop that never raises it
        while (!done && strobes < 20) begin
            decide(held);
            strobes++;
        end

        @(posedge clk);
        #1;
        conversions++;
        if (!seen[expected]) begin
            seen[expected] = 1'b1;
            codes++;
        end
        if (valid !== 1'b1 || code !== expected) begin
            mismatches++;
            if (mismatches <= 10)
                $display("loop_tb: %.6f V gives code %0d valid %b after %0d READY, the model gives %0d",
                         x, code, valid, strobes, expected);
        end
    endtask

    // Stop READY after a number of decisions, and expect DONE and VALID low at the next CLK rise
    task automatic check_stall(input real x, input int strobes);
        real held;

        @(negedge track);
        held = model.sample(x, 0.0);
        for (int step = 0; step < strobes; step++)
            decide(held);

        @(posedge clk);
        if (done !== 1'b0) begin
            mismatches++;
            $display("loop_tb: DONE %b at CLK after %0d READY, expected 0", done, strobes);
        end
        #1;
        if (valid !== 1'b0) begin
            mismatches++;
            $display("loop_tb: VALID %b after %0d READY, expected 0", valid, strobes);
        end
    endtask

    initial begin
        string params;
        real   lsb;
        int    steps;

        if (!$value$plusargs("params=%s", params))
            $fatal(1, "loop_tb: +params= is missing");
        model.load(params);
        model.noise = 1'b0;
        lsb = 2.0 * model.vref / 1024.0;

        // Reset the loop and the output register
        // RST_N falls after time 0 and ahead of the first CLK rise, because the loop resets on an edge of
        // its clear and TRACK would otherwise hold the clear high through the reset.
        #1 rst_n = 1'b0;
        #9 rst_n = 1'b1;

        // Ramp from one LSB below full scale to one above, four points a code and each an eighth of an LSB
        // clear of a threshold
        steps = 4 * 1026;
        $display("loop_tb: ramp of %0d inputs from %.6f V, %.3f mV apart", steps, -model.vref - lsb,
                 1e3 * lsb / 4.0);
        for (int index = 0; index < steps; index++) begin
            check_conversion(-model.vref - lsb + (index + 0.5) * lsb / 4.0);
            if (index % 1024 == 1023)
                $display("loop_tb: %0d conversions, %0d codes, %0d mismatches", conversions, codes, mismatches);
        end

        // Stall the loop, then convert once more to see it recover
        $display("loop_tb: stalled conversions with no READY and with nine");
        check_stall(0.3, 0);
        check_stall(-0.3, 9);
        check_conversion(0.3);

        $display("loop_tb: %0d conversions", conversions);
        $display("mismatches = %0d", mismatches);
        $display("codes = %0d", codes);
        $finish;
    end

endmodule

// SAR loop testbench

`timescale 1ns / 1ps

module test_sar_loop;

    logic       rst_n = 1'b1;
    logic       clk = 1'b0;
    logic       track = 1'b0;
    logic       ready = 1'b0;
    logic       dout = 1'b0;
    logic       valid;
    logic       done;
    logic [9:0] code;
    logic [9:0] trial;

    // Icarus 13 reports a concatenation as unknown under $isunknown, so the outputs are gathered first
    logic [21:0] outputs;
    assign outputs = {valid, code, done, trial};

    int         errors = 0;
    int         conversions = 0;
    logic       expect_valid = 1'b0;
    logic [9:0] expect_code = '0;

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

    task automatic fail(input string message);
        errors++;
        $display("  FAIL at %0t ns: %s", $time, message);
    endtask

    task automatic check_known(input string where);
        if ($isunknown(outputs))
            fail($sformatf("%s: unknown output (valid %b code %b done %b trial %b)",
                           where, valid, code, done, trial));
    endtask

    // Capture the last conversion and track, with TRACK 3 ns behind CLK as in the clock generator
    task automatic track_and_hold();
        clk = 1'b1;
        #1;
        check_known("capture");
        if (valid !== expect_valid)
            fail($sformatf("valid %b after CLK, expected %b", valid, expect_valid));
        if (expect_valid && code !== expect_code)
            fail($sformatf("code %0d after CLK, expected %0d", code, expect_code));
        #2 track = 1'b1;
        #2;
        check_known("tracking");
        if (trial !== 10'b1000000000 || done !== 1'b0)
            fail($sformatf("loop not reset while tracking: trial %0d done %b", trial, done));
        if (expect_valid && code !== expect_code)
            fail($sformatf("code %0d lost when the loop reset", code));
        #495 clk = 1'b0;
        #3 track = 1'b0;
        #17;
    endtask

    // Strobe READY once, with DOUT settled before the edge
    task automatic strobe(input logic decision);
        dout = decision;
        #1 ready = 1'b1;
        #4 ready = 1'b0;
        #7;
    endtask

    // Convert an input half an LSB above level, with the given number of READY strobes
    task automatic convert(input int level, input int strobes);
        logic [9:0] expected;
        int         bit_index;

        track_and_hold();
        expected = 10'b1000000000;
        for (int step = 0; step < strobes; step++) begin
            check_known("converting");
            if (step < 10) begin
                bit_index = 9 - step;
                if (trial !== expected)
                    fail($sformatf("level %0d decision %0d: trial %b, expected %b",
                                   level, step + 1, trial, expected));
                if (done !== 1'b0)
                    fail($sformatf("level %0d: DONE before decision %0d", level, step + 1));

                // Compare against the trial that the DAC actually sees
                strobe(level >= trial);

                if (level < expected)
                    expected[bit_index] = 1'b0;
                if (bit_index > 0)
                    expected[bit_index - 1] = 1'b1;
            end else begin
                strobe(step[0]);
            end
        end

        #1;
        check_known("converted");
        if (strobes >= 10) begin
            if (trial !== level[9:0] || done !== 1'b1)
                fail($sformatf("level %0d: trial %0d done %b after the conversion", level, trial, done));
        end else if (done !== 1'b0) begin
            fail($sformatf("level %0d: DONE after only %0d decisions", level, strobes));
        end
        expect_valid = (strobes >= 10);
        expect_code = level[9:0];
        conversions++;
    endtask

    int known[] = '{0, 1023, 512, 511, 1, 1022, 341, 682, 717, 300};

    initial begin
        // Check reset
        // RST_N falls after time 0 because the asynchronous resets act on an edge in simulation.
        $display("test_sar_loop: reset");
        #1 rst_n = 1'b0;
        #1;
        check_known("reset");
        if (code !== '0 || valid !== 1'b0 || trial !== 10'b1000000000 || done !== 1'b0)
            fail($sformatf("after reset: code %0d valid %b trial %0d done %b", code, valid, trial, done));
        #8 rst_n = 1'b1;

        // Convert known levels
        foreach (known[i]) begin
            convert(known[i], 10);
            $display("test_sar_loop: level %0d gives trial %0d, done %b", known[i], trial, done);
        end

        // Leave conversions unfinished, then strobe past the end
        $display("test_sar_loop: no READY, nine READY, twelve READY");
        convert(600, 0);
        convert(600, 9);
        convert(433, 12);

        // Reset in the middle of a conversion
        $display("test_sar_loop: RST_N during a conversion");
        track_and_hold();
        for (int step = 0; step < 5; step++)
            strobe(1'b1);
        rst_n = 1'b0;
        #1;
        check_known("reset in conversion");
        if (code !== '0 || valid !== 1'b0 || trial !== 10'b1000000000 || done !== 1'b0)
            fail($sformatf("RST_N in conversion: code %0d valid %b trial %0d done %b", code, valid, trial, done));
        #10 rst_n = 1'b1;
        expect_valid = 1'b0;

        // Sweep every level
        for (int level = 0; level < 1024; level++) begin
            convert(level, 10);
            if (level % 256 == 255)
                $display("test_sar_loop: swept levels up to %0d, %0d errors", level, errors);
        end
        track_and_hold();

        if (errors != 0)
            $fatal(1, "test_sar_loop: %0d errors in %0d conversions", errors, conversions);
        $display("test_sar_loop: passed, %0d conversions", conversions);
        $finish;
    end

endmodule

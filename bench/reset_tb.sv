// Reset testbench

`timescale 1ns / 1ps

module reset_tb;

    logic       rst_n = 1'bx;
    logic       clk   = 1'bx;
    logic       track = 1'bx;
    logic       ready = 1'bx;
    logic       dout  = 1'bx;
    logic       valid;
    logic       done;
    logic [9:0] code;
    logic [9:0] trial;

    // Gather the outputs into one vector before they are counted
    logic [21:0] outputs;
    assign outputs = {valid, code, done, trial};

    int unknown = 0;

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

    // Count the output bits that are X or Z
    task automatic count(input string when);
        int bits;
        bits = $countbits(outputs, 'x, 'z);
        unknown += bits;
        $display("reset_tb: %s, %0d of 22 output bits unknown (valid %b code %b done %b trial %b)",
                 when, bits, valid, code, done, trial);
    endtask

    // Pulse RST_N low for 20 ns and count 1 ns after its release
    task automatic reset(input string when);
        rst_n = 1'b0;
        #20 rst_n = 1'b1;
        #1 count(when);
    endtask

    // Track for 500 ns, with TRACK 4 ns behind CLK as in the clock generator
    task automatic track_and_hold();
        clk = 1'b1;
        #4 track = 1'b1;
        #496 clk = 1'b0;
        track = 1'b0;
    endtask

    // Decide once, DOUT 1 ns ahead of READY and toggling every decision
    task automatic decide();
        #24 dout = ~dout;
        #1 ready = 1'b1;
        #3 ready = 1'b0;
    endtask

    initial begin
        // Leave every input unknown at power-up, then settle the clock generator's outputs
        $display("reset_tb: power-up with every input and register unknown");
        #5;
        clk = 1'b0;
        track = 1'b0;
        ready = 1'b0;
        dout = 1'b0;
        #5 reset("after the power-up reset");

        // Convert once, so that the output register holds a conversion
        track_and_hold();
        repeat (10) decide();
        #200;
        track_and_hold();
        $display("reset_tb: first conversion captured, valid %b code %0d", valid, code);

        // Reset after five decisions, over the sixth READY pulse, with DOUT toggling
        fork
            repeat (10) decide();
            #(5 * 28 + 10) reset("after the reset in the middle of a conversion");
        join
        #200;
        track_and_hold();
        $display("reset_tb: conversion after the reset captured, valid %b code %0d", valid, code);

        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule

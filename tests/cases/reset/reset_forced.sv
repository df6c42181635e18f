// Outputs forced unknown and undriven after reset

`timescale 1ns / 1ps

module reset_forced;

    logic       rst_n = 1'b1, clk = 1'b0, track = 1'b0, ready = 1'b0, dout = 1'b0;
    logic       valid, done;
    logic [9:0] code, trial;
    logic [21:0] outputs;
    assign outputs = {valid, code, done, trial};

    kei_split_digital dut (.rst_n, .clk, .track, .ready, .dout, .valid, .code, .done, .trial);

    // Leave VALID undriven and the top three code bits and trial bit 0 unknown, five bits in all
    initial begin
        #1 rst_n = 1'b0;
        #10 rst_n = 1'b1;
        force valid = 1'bz;
        force code[9:7] = 3'bxxx;
        force trial[0] = 1'bx;
        #1 $display("unknown_outputs = %0d", $countbits(outputs, 'x, 'z));
        $finish;
    end

endmodule

// Outputs counted at power-up, before any reset

`timescale 1ns / 1ps

module reset_power_up;

    logic       rst_n, clk, track, ready, dout;
    logic       valid, done;
    logic [9:0] code, trial;
    logic [21:0] outputs;
    assign outputs = {valid, code, done, trial};

    kei_split_digital dut (.rst_n, .clk, .track, .ready, .dout, .valid, .code, .done, .trial);

    // Count with every input unknown, all 22 output bits
    initial begin
        #5 $display("unknown_outputs = %0d", $countbits(outputs, 'x, 'z));
        $finish;
    end

endmodule

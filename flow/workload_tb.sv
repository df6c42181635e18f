// Logic workload for power

`timescale 1ns / 1ps

module workload_tb;

    logic       rst_n = 1'b0;
    logic       clk   = 1'b1;
    logic       track = 1'b0;
    logic       ready = 1'b0;
    logic       dout  = 1'b0;
    logic       valid;
    logic       done;
    logic [9:0] code;
    logic [9:0] trial;
    logic [15:0] lfsr = 16'hace1;
    string      vcd;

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

    // Clock at 1 MHz, high while tracking
    always #500 clk = ~clk;

    // Clear the loop 4 ns after the rising clock edge, until the hold edge
    always @(posedge clk) track <= #4 1'b1;
    always @(negedge clk) track <= 1'b0;

    // Decide ten times after each hold edge, 25 ns apart, DOUT 1 ns ahead of READY
    always @(negedge clk) begin
        for (int decision = 0; decision < 10; decision++) begin
            #24 dout = lfsr[0];
            lfsr = {lfsr[0] ^ lfsr[2] ^ lfsr[3] ^ lfsr[5], lfsr[15:1]};
            #1 ready = 1'b1;
            #3 ready = 1'b0;
        end
    end

    // Record four whole periods after the reset and the first conversion
    initial begin
        if (!$value$plusargs("vcd=%s", vcd)) begin
            $display("workload: no +vcd=FILE given");
            $fatal(1);
        end
        #100 rst_n = 1'b1;
        #900;
        $dumpfile(vcd);
        $dumpvars(0, dut);
        #4000;
        $display("workload: 40 decisions in 4 us, last code %0d, valid %b", code, valid);
        $finish;
    end

endmodule

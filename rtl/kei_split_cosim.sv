// kei-split logic for d_cosim

// vlnggen does not keep the declared port order, so every signal goes through one vector each way.
// The first XSPICE node of a vector is its most significant bit.
module kei_split_cosim (
    input  logic [4:0]  inputs,   // {rst_n, clk, track, ready, dout}
    output logic [21:0] outputs   // {valid, code, done, trial}
);

    logic       valid;
    logic       done;
    logic [9:0] code;
    logic [9:0] trial;

    kei_split_digital digital (
        .rst_n (inputs[4]),
        .clk   (inputs[3]),
        .track (inputs[2]),
        .ready (inputs[1]),
        .dout  (inputs[0]),
        .valid (valid),
        .code  (code),
        .done  (done),
        .trial (trial)
    );

    assign outputs = {valid, code, done, trial};

endmodule

// kei-split logic

module kei_split_digital (
    input  logic       rst_n,
    input  logic       clk,
    input  logic       track,
    input  logic       ready,
    input  logic       dout,
    output logic       valid,
    output logic [9:0] code,
    output logic       done,
    output logic [9:0] trial
);

    sar_loop loop (
        .rst_n (rst_n),
        .track (track),
        .ready (ready),
        .dout  (dout),
        .done  (done),
        .trial (trial)
    );

    // Capture the finished conversion
    // TRACK rises a few ns after CLK, so the register samples the loop before it resets.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code  <= '0;
            valid <= 1'b0;
        end else begin
            code  <= trial;
            valid <= done;
        end
    end

endmodule

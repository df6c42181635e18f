// SAR loop

module sar_loop (
    input  logic       rst_n,
    input  logic       track,
    input  logic       ready,
    input  logic       dout,
    output logic       done,
    output logic [9:0] trial
);

    logic        clear;
    logic [10:0] pointer;

    // Bit 0 of the one-hot pointer is DONE. The all-zero state that Verilator starts in is then
    // idle with DONE low, so a loop that has not yet seen a reset edge never reports a conversion.
    assign clear = track | ~rst_n;
    assign done  = pointer[0];

    // Keep or clear the bit under test, then try the next one
    always_ff @(posedge ready or posedge clear) begin
        if (clear) begin
            trial   <= 10'b1000000000;
            pointer <= 11'b10000000000;
        end else if (!done) begin
            trial   <= (dout ? trial : trial & ~pointer[10:1]) | (pointer[10:1] >> 1);
            pointer <= pointer >> 1;
        end
    end

endmodule

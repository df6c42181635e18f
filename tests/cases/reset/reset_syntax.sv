// Testbench that does not compile

module reset_syntax;

    initial begin
        $display("unknown_outputs = 0")
    end

endmodule

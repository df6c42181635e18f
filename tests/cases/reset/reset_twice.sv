// Testbench that prints its figure twice

module reset_twice;

    initial begin
        $display("unknown_outputs = 0");
        $display("unknown_outputs = 3");
        $finish;
    end

endmodule

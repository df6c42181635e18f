// Testbench that prints an unknown count as its figure

module reset_garbled;

    integer count;

    initial begin
        $display("unknown_outputs = %0d", count);
        $finish;
    end

endmodule

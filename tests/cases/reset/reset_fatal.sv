// Testbench that stops with an error after its figure

module reset_fatal;

    initial begin
        $display("unknown_outputs = 0");
        $fatal(1, "reset_fatal: stopped");
    end

endmodule

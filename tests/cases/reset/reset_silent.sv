// Testbench that prints no figure

module reset_silent;

    initial begin
        $display("reset_silent: done");
        $finish;
    end

endmodule

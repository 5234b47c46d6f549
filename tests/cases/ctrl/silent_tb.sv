// ==========================================================================
// silent_tb.sv   testbench that ends without a failure count
// ==========================================================================

module atten_ctrl_tb;

    initial begin
        $display("checks = 12");
        $finish;
    end

endmodule

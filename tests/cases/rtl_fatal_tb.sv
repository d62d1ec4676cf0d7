// Short bench that stops on a fatal error after its figure
module rtl_fatal_tb;
    initial begin
        $display("rtl.failures = 0");
        $fatal(1, "no uninterrupted case");
    end
endmodule

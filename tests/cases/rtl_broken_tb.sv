// Short bench that does not compile
module rtl_broken_tb;
    initial begin
        $display("rtl.failures = 0")
        $finish;
    end
endmodule

// Short bench with one failed check
module rtl_quick_tb;
    initial begin
        $display("FAIL case 1 (+1.0000 mV): code 40 leaves -4.0000 mV, more than one step of 0.6190 mV");
        $display("rtl.failures = 1");
        $finish;
    end
endmodule

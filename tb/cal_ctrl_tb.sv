// Calibration controller testbench
`timescale 1ns / 1ps

module cal_ctrl_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       en = 1'b0;
    logic       cmp;
    logic       cal;
    logic       run;
    logic       done;
    logic       strobe;
    logic [5:0] trim;
    int         strobes;
    real        offset_code;
    int         passed = 0;
    int         failed = 0;

    cal_ctrl dut (.*);

    always #3125 clk = ~clk;

    // Comparator decides on the rising edge while strobe is high, half a step low while cal is high
    initial cmp = 1'b0;
    always @(posedge clk) begin
        if (strobe) begin
            cmp <= (offset_code - real'(trim) + (cal ? 0.5 : 0.0)) > 0.0;
            strobes++;
        end
    end

    task automatic check(input string name, input logic condition);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s (trim=%0d cal=%b run=%b done=%b)", name, trim, cal, run, done);
        end
    endtask

    // Calibrate against one offset and check the code and timing
    task automatic calibrate(input real offset, input int expected);
        int cycles;
        int lead_start;
        logic lead_held;
        offset_code = offset;
        @(negedge clk) en = 1'b1;
        cycles = 0;
        strobes = 0;
        lead_start = 0;
        lead_held = 1'b1;
        while (!done && cycles < 200) begin
            @(posedge clk) #1;
            cycles++;
            if (run && lead_start == 0)
                lead_start = cycles;
            if (lead_start != 0 && !done)
                lead_held &= cal && run && !strobe && trim == 6'(expected);
        end
        check($sformatf("run after 64 cycles for %0.2f (took %0d)", offset, lead_start), lead_start == 64);
        check($sformatf("done after 80 cycles for %0.2f (took %0d)", offset, cycles), cycles == 80);
        check("cal held, code fixed and no strobe while run leads", lead_held);
        check($sformatf("code %0d for %0.2f", expected, offset), trim == 6'(expected));
        check("run after done", run && !cal);
        check($sformatf("six comparator strobes (saw %0d)", strobes), strobes == 6);
        repeat (20) @(posedge clk);
        check("code holds", trim == 6'(expected));
        @(negedge clk) en = 1'b0;
        @(posedge clk) #1;
        check("restart on en low", cal && !run && !done && trim == 6'b100000);
    endtask

    initial begin
        offset_code = 0.0;
        #1 rst_n = 1'b0;
        @(posedge clk) #1;
        check("reset state", cal === 1'b1 && run === 1'b0 && done === 1'b0 && strobe === 1'b0 && trim === 6'b100000);
        @(negedge clk) rst_n = 1'b1;
        repeat (3) @(posedge clk);
        check("idle until en", cal && !run && !done && trim == 6'b100000);

        calibrate(20.3, 20);
        calibrate(20.7, 21);
        calibrate(0.2, 0);
        calibrate(62.8, 63);
        calibrate(31.6, 32);
        calibrate(32.4, 32);

        $display("cal_ctrl: %0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule

// Calibration controller reset test
`timescale 1ns / 1ps

module cal_ctrl_reset;

    localparam int HALF_PERIOD = 3125;

    logic       clk;
    logic       rst_n;
    logic       en;
    logic       cmp;
    logic       cal;
    logic       run;
    logic       done;
    logic       strobe;
    logic [5:0] trim;
    int         unknowns = 0;

    cal_ctrl dut (.*);

    // Count output bits that are x or z
    task automatic count_unknowns(input string stage);
        logic [9:0] outputs;
        int count;
        outputs = {cal, run, done, strobe, trim};
        count = 0;
        for (int i = 0; i < 10; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz)
                count++;
        $display("cal_ctrl_reset: %0d unknown output bits %s (cal=%b run=%b done=%b strobe=%b trim=%b)",
                 count, stage, cal, run, done, strobe, trim);
        unknowns += count;
    endtask

    initial begin
        // Start with every input unknown
        clk = 1'bx;
        rst_n = 1'bx;
        en = 1'bx;
        cmp = 1'bx;
        $display("cal_ctrl_reset: clk, rst_n, en and cmp at x");
        #(4 * HALF_PERIOD);

        // Assert reset with the clock still unknown
        rst_n = 1'b0;
        #HALF_PERIOD;
        count_unknowns("with reset asserted, before any clock edge");

        // Run clock edges through reset while en and cmp stay unknown
        $display("cal_ctrl_reset: four clock periods in reset, en and cmp at x");
        repeat (4) begin
            clk = 1'b0;
            #HALF_PERIOD;
            clk = 1'b1;
            #HALF_PERIOD;
        end
        clk = 1'bx;
        #HALF_PERIOD;
        count_unknowns("at the end of reset");

        // Release reset with legal inputs and let the controller start
        // Hold en high, because en low loads the same values as reset and would hide a register that reset misses.
        clk = 1'b0;
        en = 1'b1;
        cmp = 1'b0;
        #HALF_PERIOD;
        rst_n = 1'b1;
        $display("cal_ctrl_reset: reset released with en=1 and cmp=0, four clock periods");
        repeat (4) begin
            #HALF_PERIOD;
            clk = 1'b1;
            #HALF_PERIOD;
            clk = 1'b0;
        end
        #HALF_PERIOD;
        count_unknowns("after release");

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule

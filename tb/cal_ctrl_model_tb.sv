// Calibration controller on the amplifier model
`timescale 1ns / 1ps

module cal_ctrl_model_tb;

    localparam real HALF_PERIOD = 3125.0;
    localparam real DONE_LIMIT = 2.0e6;
    localparam int  WAIT_LIMIT = 330;
    localparam int  SWEEP_CASES = 63;

    // Change en a quarter period after the falling edge, because the controller samples it on both edges
    localparam real EN_DELAY = HALF_PERIOD / 2.0;

    real        vdd = 1.8;
    real        vss = 0.0;
    real        inp = 0.45;
    real        inn = 0.45;
    real        ibias = 1.0e-6;
    real        outp;
    real        outn;
    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       en = 1'b0;
    logic       cmp;
    logic       cal;
    logic       run;
    logic       done;
    logic       strobe;
    logic [5:0] trim;

    int         failures = 0;
    real        enabled_at;
    real        offsets[SWEEP_CASES];
    int         codes[SWEEP_CASES];
    real        durations[SWEEP_CASES];

    cal_ctrl controller (
        .clk(clk), .rst_n(rst_n), .en(en), .cmp(cmp),
        .cal(cal), .run(run), .done(done), .strobe(strobe), .trim(trim)
    );

    alpnull dut (
        .vdd(vdd), .vss(vss), .inp(inp), .inn(inn), .outp(outp), .outn(outn), .ibias(ibias),
        .clk(clk), .run(run), .cal(cal), .strobe(strobe),
        .trim5(trim[5]), .trim4(trim[4]), .trim3(trim[3]), .trim2(trim[2]), .trim1(trim[1]), .trim0(trim[0]),
        .cmp_out(cmp)
    );

    always #(HALF_PERIOD) clk = ~clk;

    task automatic check(input logic condition, input string message);
        if (condition !== 1'b1) begin
            failures++;
            $display("FAIL %s", message);
        end
    endtask

    function automatic string label(input string name, input real offset);
        return $sformatf("%s (%+.4f mV)", name, 1.0e3 * offset);
    endfunction

    // Set the offset and raise en
    task automatic start(input real offset);
        @(negedge clk);
        #(EN_DELAY);
        dut.ota_offset = offset;
        en = 1'b1;
        enabled_at = $realtime;
    endtask

    task automatic stop();
        @(negedge clk);
        #(EN_DELAY);
        en = 1'b0;
    endtask

    // Wait for done and return the code and the time from en
    task automatic finish(input string name, output int code, output real took);
        int cycles;
        cycles = 0;
        while (done !== 1'b1 && cycles < WAIT_LIMIT) begin
            @(posedge clk) #1;
            cycles++;
        end
        took = $realtime - enabled_at;
        check(done === 1'b1 && took <= DONE_LIMIT,
              $sformatf("%s: done %s %.1f us after en, limit 2000 us", name, done === 1'b1 ? "rose" : "still low",
                        1.0e-3 * took));
        check(!$isunknown(trim), $sformatf("%s: trim %b has unknown bits", name, trim));
        code = trim;
    endtask

    // Check the code against the offset
    function automatic real residual(input real offset, input int code);
        return offset + (31.5 - code) * dut.DAC_STEP;
    endfunction

    task automatic judge(input string name, input real offset, input int code);
        real span;
        span = 31.5 * dut.DAC_STEP;
        if (offset > span)
            check(code == 63, $sformatf("%s: code %0d beyond the trim range, expected 63", name, code));
        else if (offset < -span)
            check(code == 0, $sformatf("%s: code %0d beyond the trim range, expected 0", name, code));
        else
            check($abs(residual(offset, code)) <= dut.DAC_STEP,
                  $sformatf("%s: code %0d leaves %+.4f mV, more than one step of %.4f mV", name, code,
                            1.0e3 * residual(offset, code), 1.0e3 * dut.DAC_STEP));
    endtask

    // Hold en low and check the idle state on every falling edge
    task automatic idle(input string name, input int cycles);
        for (int count = 1; count <= cycles; count++) begin
            @(negedge clk) #1;
            check(cal === 1'b1 && run === 1'b0 && done === 1'b0 && strobe === 1'b0 && trim === 6'b100000,
                  $sformatf("%s: cycle %0d with en low has cal=%b run=%b done=%b strobe=%b trim=%0d", name, count,
                            cal, run, done, strobe, trim));
        end
    endtask

    // Build the sweep: a 1 mV grid, both sides of chosen code boundaries, and beyond the trim range
    task automatic build_sweep();
        int count;
        int boundaries[12] = '{1, 8, 16, 24, 31, 32, 33, 40, 47, 48, 56, 63};
        real beyond[6] = '{-40.0e-3, -24.0e-3, -19.8e-3, 19.8e-3, 24.0e-3, 40.0e-3};
        real crossing;
        real value;
        int position;
        count = 0;
        for (int millivolts = -16; millivolts <= 16; millivolts++)
            offsets[count++] = millivolts * 1.0e-3;

        // The trial at code c flips where offset + (31.5 - c) * DAC_STEP + DAC_HALF crosses zero
        foreach (boundaries[index]) begin
            crossing = (boundaries[index] - 31.5) * dut.DAC_STEP - dut.DAC_HALF;
            offsets[count++] = crossing - 20.0e-6;
            offsets[count++] = crossing + 20.0e-6;
        end
        foreach (beyond[index])
            offsets[count++] = beyond[index];

        // Sort into rising order
        for (int index = 1; index < SWEEP_CASES; index++) begin
            value = offsets[index];
            position = index;
            while (position > 0 && offsets[position - 1] > value) begin
                offsets[position] = offsets[position - 1];
                position--;
            end
            offsets[position] = value;
        end
    endtask

    function automatic int reference(input real offset);
        foreach (offsets[index])
            if ($abs(offsets[index] - offset) < 1.0e-9)
                return index;
        $fatal(1, "cal_ctrl_model: no uninterrupted case at %g V", offset);
    endfunction

    // Drop en after some clock edges of a calibration, then restart it
    task automatic interrupt(input string name, input real offset, input int edges, input int low_cycles);
        int code;
        int index;
        real took;
        index = reference(offset);
        start(offset);
        repeat (edges) @(posedge clk);
        stop();
        idle(label(name, offset), low_cycles);
        start(offset);
        finish(label(name, offset), code, took);
        check(code == codes[index], $sformatf("%s: restart ends at code %0d, uninterrupted at %0d", label(name, offset),
                                              code, codes[index]));
        check(took == durations[index], $sformatf("%s: restart done %.2f us after en, uninterrupted %.2f us",
                                                  label(name, offset), 1.0e-3 * took, 1.0e-3 * durations[index]));
        $display("%s: en low after %0d edges for %0d cycles, restart ends at code %0d", label(name, offset), edges,
                 low_cycles, code);
        stop();
    endtask

    initial begin
        int code;
        string name;
        $display("cal_ctrl_model: DAC_STEP %.4f mV and DAC_HALF %.4f mV read from the model", 1.0e3 * dut.DAC_STEP,
                 1.0e3 * dut.DAC_HALF);
        build_sweep();

        // Release reset with en low
        repeat (2) @(posedge clk);
        @(negedge clk);
        #(EN_DELAY);
        rst_n = 1'b1;
        idle("after reset", 2);

        // Sweep the offset in rising order
        $display("cal_ctrl_model: %0d offsets from %.1f to %.1f mV", SWEEP_CASES, 1.0e3 * offsets[0],
                 1.0e3 * offsets[SWEEP_CASES - 1]);
        foreach (offsets[index]) begin
            name = label($sformatf("case %0d", index), offsets[index]);
            start(offsets[index]);
            finish(name, code, durations[index]);
            codes[index] = code;
            judge(name, offsets[index], code);
            $display("%s: code %0d, residual %+.4f mV, done %.2f us after en", name, code,
                     1.0e3 * residual(offsets[index], code), 1.0e-3 * durations[index]);
            stop();
        end

        // Check that the code never falls as the offset rises
        for (int index = 1; index < SWEEP_CASES; index++)
            check(codes[index] >= codes[index - 1],
                  $sformatf("%s: code %0d below %0d of case %0d", label($sformatf("case %0d", index), offsets[index]),
                            codes[index], codes[index - 1], index - 1));

        // Interrupt at points of the wait, the bits and the lead
        interrupt("wait", -11.0e-3, 5, 1);
        interrupt("wait", 6.0e-3, 12, 3);
        interrupt("middle of bit 5", 2.0e-3, 20, 2);
        interrupt("middle of bit 5", -3.0e-3, 20, 1);
        interrupt("middle of bit 3", 14.0e-3, 36, 1);
        interrupt("middle of bit 3", -15.0e-3, 37, 3);
        interrupt("last bit", -1.0e-3, 60, 2);
        interrupt("last bit", 9.0e-3, 60, 1);
        interrupt("last bit after its strobe", 1.0e-3, 63, 1);
        interrupt("last bit after its strobe", -7.0e-3, 63, 2);
        interrupt("lead", 4.0e-3, 70, 1);
        interrupt("lead", -13.0e-3, 70, 2);
        interrupt("last cycle of the lead", 0.0, 79, 1);
        interrupt("last cycle of the lead", 16.0e-3, 79, 3);

        $display("rtl.failures = %0d", failures);
        $finish;
    end

endmodule

// Calibration record: cal_ctrl on the model over a sweep of OTA offsets
`timescale 1ns / 1ps

module alpnull_cal_record_tb;

    real  outp;
    real  outn;
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic en = 1'b0;
    logic cmp;
    logic cal;
    logic run;
    logic done;
    logic strobe;
    logic [5:0] trim;

    cal_ctrl controller (.clk(clk), .rst_n(rst_n), .en(en), .cmp(cmp), .cal(cal), .run(run), .done(done),
                         .strobe(strobe), .trim(trim));

    alpnull dut (
        .vdd(1.8), .vss(0.0), .inp(0.45), .inn(0.45), .outp(outp), .outn(outn), .ibias(1.0e-6),
        .clk(clk), .run(run), .cal(cal), .strobe(strobe),
        .trim5(trim[5]), .trim4(trim[4]), .trim3(trim[3]), .trim2(trim[2]), .trim1(trim[1]), .trim0(trim[0]),
        .cmp_out(cmp)
    );

`ifdef MODEL_PARAMETERS
    `include `MODEL_PARAMETERS
`endif

    always #3125 clk = ~clk;

    int  count;
    real low;
    real high;
    real offset;
    real started;

    initial begin
        if (!$value$plusargs("count=%d", count)) count = 1001;
        if (!$value$plusargs("low=%f", low)) low = -22.0e-3;
        if (!$value$plusargs("high=%f", high)) high = 22.0e-3;
        $display("record: %0d offsets from %g to %g V", count, low, high);

        // Release reset with en low
        #20000 rst_n = 1'b1;

        // Calibrate once for each offset, en low between runs
        for (int index = 0; index < count; index++) begin
            offset = low + (high - low) * index / (count - 1);
            dut.ota_offset = offset;
            @(negedge clk) en = 1'b1;
            started = $realtime;
            wait (done);
            $display("row %.6f %0d %.6f %.3f", offset * 1e3, trim, (offset + (31.5 - trim) * dut.DAC_STEP) * 1e3,
                     ($realtime - started) * 1e-6);
            @(negedge clk) en = 1'b0;
            repeat (2) @(negedge clk);
        end
        $finish;
    end

endmodule

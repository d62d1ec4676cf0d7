// Alpnull model testbench: gain, linearity, spectrum and CMRR
`timescale 1ns / 1ps

module alpnull_model_tb;

    real  vdd = 1.8;
    real  vss = 0.0;
    real  inp = 0.45;
    real  inn = 0.45;
    real  outp;
    real  outn;
    real  ibias = 1.0e-6;
    logic clk = 1'b0;
    logic run = 1'b0;
    logic cal = 1'b1;
    logic strobe = 1'b0;
    logic cmp_out;

    // Mid-scale trim unless a plusarg sets the code
    logic [5:0] trim = 6'd32;

    alpnull dut (
        .vdd(vdd), .vss(vss), .inp(inp), .inn(inn), .outp(outp), .outn(outn), .ibias(ibias),
        .clk(clk), .run(run), .cal(cal), .strobe(strobe),
        .trim5(trim[5]), .trim4(trim[4]), .trim3(trim[3]), .trim2(trim[2]), .trim1(trim[1]), .trim0(trim[0]),
        .cmp_out(cmp_out)
    );

`ifdef MODEL_PARAMETERS
    `include `MODEL_PARAMETERS
`endif

    localparam real PI = 3.14159265358979;

    always #3125 clk = ~clk;

    string mode;
    string dump;
    real   frequency;
    real   amplitude;
    real   common;
    real   settle;
    int    periods;
    real   sample_ns;
    int    code;
    int    count;
    integer dump_file;

    // Fourier sums of one tone over whole periods
    real   sum_in_sin, sum_in_cos, sum_pin_sin, sum_pin_cos, sum_out_sin, sum_out_cos;
    real   sum_h_sin[2:5];
    real   sum_h_cos[2:5];
    real   sum_out, sum_out_sq;

    task automatic measure(input real start);
        real t;
        real phase;
        real vin;
        real vpin;
        real vout;
        sum_in_sin = 0; sum_in_cos = 0; sum_pin_sin = 0; sum_pin_cos = 0;
        sum_out_sin = 0; sum_out_cos = 0; sum_out = 0; sum_out_sq = 0;
        for (int k = 2; k <= 5; k++) begin
            sum_h_sin[k] = 0;
            sum_h_cos[k] = 0;
        end
        count = $rtoi(periods * 1.0e9 / frequency / sample_ns + 0.5);
        for (int n = 0; n < count; n++) begin
            #(sample_ns);
            t = $realtime * 1.0e-9;
            phase = 2.0 * PI * frequency * t;
            vin = inp - inn;
            vpin = dut.vpin_p - dut.vpin_n;
            vout = outp - outn;
            sum_in_sin += vin * $sin(phase);
            sum_in_cos += vin * $cos(phase);
            sum_pin_sin += vpin * $sin(phase);
            sum_pin_cos += vpin * $cos(phase);
            sum_out_sin += vout * $sin(phase);
            sum_out_cos += vout * $cos(phase);
            for (int k = 2; k <= 5; k++) begin
                sum_h_sin[k] += vout * $sin(k * phase);
                sum_h_cos[k] += vout * $cos(k * phase);
            end
            sum_out += vout;
            sum_out_sq += vout * vout;
            if (dump != "")
                $fdisplay(dump_file, "%.9e %.9e %.9e", t, vin, vout);
        end
    endtask

    function automatic real magnitude(input real s, input real c);
        return $sqrt(s * s + c * c);
    endfunction

    real thd;
    real value;

    initial begin
        if (!$value$plusargs("mode=%s", mode)) mode = "gain";
        if (!$value$plusargs("frequency=%f", frequency)) frequency = 500.0;
        if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 1.0e-3;
        if (!$value$plusargs("common=%f", common)) common = 0.1;
        if (!$value$plusargs("settle=%f", settle)) settle = 0.5e-3;
        if (!$value$plusargs("periods=%d", periods)) periods = 1;
        if (!$value$plusargs("sample_ns=%f", sample_ns)) sample_ns = 25.0;
        if ($value$plusargs("code=%d", code)) trim = 6'(code);
        if ($value$plusargs("cin_mismatch=%f", value)) dut.cin_mismatch = value;
        if ($value$plusargs("ron_mismatch=%f", value)) dut.ron_mismatch = value;
        if ($value$plusargs("ota_offset=%f", value)) dut.ota_offset = value;
        if ($value$plusargs("noise_seed=%d", code)) dut.noise_seed = code;
        if ($value$plusargs("noise_density=%f", value)) dut.noise_density = value;
        if (!$value$plusargs("dump=%s", dump)) dump = "";
        if (dump != "") dump_file = $fopen(dump, "w");
        $display("model: mode %s, %g Hz, %g V, settle %g s, %0d periods", mode, frequency, amplitude, settle, periods);

        // Drive the electrodes from the start, as the transistor bench does
        fork
            forever begin
                #100;
                if (mode == "cmrr") begin
                    inp = 0.45 + common / 2.0 * $sin(2.0 * PI * frequency * $realtime * 1.0e-9);
                    inn = inp;
                end else begin
                    inp = 0.45 + amplitude / 2.0 * $sin(2.0 * PI * frequency * $realtime * 1.0e-9);
                    inn = 0.9 - inp;
                end
            end
        join_none

        // Reset the input network, lead with the clocks, then close the loop
        #20000;
        run = 1'b1;
        #100000;
        cal = 1'b0;
        #(settle * 1.0e9);
        measure($realtime);

        if (mode == "cmrr") begin
            $display("cm_out_sin_v = %.9e", 2.0 / count * sum_out_sin);
            $display("cm_out_cos_v = %.9e", 2.0 / count * sum_out_cos);
        end else begin
            $display("gain_db = %.6f", 20.0 * $log10(magnitude(sum_out_sin, sum_out_cos) / magnitude(sum_pin_sin, sum_pin_cos)));
            $display("gain_source_db = %.6f", 20.0 * $log10(magnitude(sum_out_sin, sum_out_cos) / magnitude(sum_in_sin, sum_in_cos)));
            thd = 0.0;
            for (int k = 2; k <= 5; k++)
                thd += sum_h_sin[k] * sum_h_sin[k] + sum_h_cos[k] * sum_h_cos[k];
            $display("thd_pct = %.6f", 100.0 * $sqrt(thd) / magnitude(sum_out_sin, sum_out_cos));
            $display("out_offset_v = %.6e", sum_out / (count));
        end
        if (dump != "") $fclose(dump_file);
        $finish;
    end

endmodule

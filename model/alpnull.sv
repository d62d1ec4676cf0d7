// Alpnull real-number model
`timescale 1ns / 1ps

module alpnull #(
    // Input network, per side
    parameter real CIN = 20.81e-12,
    parameter real CFB = 0.206e-12,
    parameter real CGATE = 1.86e-12,
    parameter real RON_IN = 405.0,
    parameter real SOURCE_OHMS = 0.0,

    // OTA
    parameter real GM1 = 49.5e-6,
    parameter real A1 = 7280.0,
    parameter real SWING1 = 1.0,

    // Four-path network, series resistor and output chopper
    parameter real RS = 250.0e3,
    parameter real CNET = 42.5e-12,
    parameter real RSW = 313.0,
    parameter real RON_OUT = 542.0,
    parameter real GAP_NS = 34.3,

    // Stage 2 and its loads, per side
    parameter real GM2 = 59.4e-6,
    parameter real A2 = 199.4,
    parameter real CM = 30.34e-12,
    parameter real CGATE2 = 0.37e-12,
    parameter real CLOAD = 5.0e-12,
    parameter real COUT = 10.14e-12,
    parameter real VOCM = 0.6,
    parameter real SWING2 = 1.2,

    // Trim DAC and comparator, referred to the OTA input and node a
    parameter real DAC_STEP = 0.619e-3,
    parameter real DAC_HALF = 0.304e-3,
    parameter real CMP_OFFSET = 0.0,

    // Input-referred white noise, offsets and mismatch
    parameter real NOISE_DENSITY = 45.0e-9,
    parameter real OTA_OFFSET = 0.0,
    parameter real AMP_OFFSET = 0.0,
    parameter real CIN_MISMATCH = 0.0,
    parameter real RON_MISMATCH = 0.0,
    parameter int  SEED = 1,

    parameter real STEP_NS = 25.0
) (
    input  real  vdd,
    input  real  vss,
    input  real  inp,
    input  real  inn,
    output real  outp,
    output real  outn,
    input  real  ibias,
    input  logic clk,
    input  logic run,
    input  logic cal,
    input  logic strobe,
    input  logic trim5,
    input  logic trim4,
    input  logic trim3,
    input  logic trim2,
    input  logic trim1,
    input  logic trim0,
    output logic cmp_out
);

    localparam real H = STEP_NS * 1.0e-9;
    localparam real CTOTAL = CIN + CFB + CGATE;
    localparam real RO1 = A1 / GM1;
    localparam real RO2 = A2 / GM2;
    localparam real CSTAGE = CLOAD + 2.0 * COUT + CFB;

    // Offsets and mismatch that a testbench may change while it runs
    real ota_offset = OTA_OFFSET;
    real amp_offset = AMP_OFFSET;
    real cin_mismatch = CIN_MISMATCH;
    real ron_mismatch = RON_MISMATCH;
    real noise_density = NOISE_DENSITY;
    int  noise_seed = SEED;

    // Half-circuit state: differential voltages are twice these
    real gate_charge = 0.0;
    real plate_charge = 0.0;
    real cap_a = 0.0;
    real cap_b = 0.0;
    real gate2 = 0.0;
    real out = 0.0;
    real node_a = 0.0;
    real plate = 0.0;
    real gate = 0.0;
    real vcm_reset = 0.0;
    real vcm_last = 0.0;

    // Pin voltages after the source resistance, for benches that read the gain at the pins
    real vpin_p;
    real vpin_n;

    // Phase generator: counter on clk while run is high, each phase after a non-overlap gap
    logic [1:0] phase = 2'd0;
    real        phase_start = 0.0;
    always @(posedge clk) begin
        if (run) begin
            phase <= phase + 2'd1;
            phase_start <= $realtime;
        end
    end

    // Comparator on node a, fired by the strobed clock
    initial cmp_out = 1'b0;
    always @(posedge clk) begin
        if (strobe)
            cmp_out <= 2.0 * node_a > CMP_OFFSET;
    end

    function automatic real clamp(input real value, input real limit);
        return value > limit ? limit : (value < -limit ? -limit : value);
    endfunction

    function automatic int trim_code();
        return {trim5, trim4, trim3, trim2, trim1, trim0};
    endfunction

    real    chop;
    real    sign_k;
    real    v_source;
    real    vcm;
    real    r_in;
    real    feedback;
    real    dac;
    real    x;
    real    g_sw;
    real    g_s;
    real    cap_k;
    real    i_s;
    real    i_k;
    real    i_load;
    real    ds;
    real    dout;
    real    det;
    real    noise;
    real    den;
    logic   powered;
    logic   connected;
    logic   output_on;

    initial begin
        vpin_p = 0.0;
        vpin_n = 0.0;
        outp = 0.0;
        outn = 0.0;
        forever begin
            #(STEP_NS);
            powered = (vdd - vss) > 1.5 && ibias > 0.5e-6;

            // Choppers and paths: chop flips between phases 4 and 1 and between 2 and 3
            chop = (run && phase[1]) ? -1.0 : 1.0;
            sign_k = phase[1] ? -1.0 : 1.0;
            connected = run && ($realtime - phase_start) >= GAP_NS;
            output_on = run || !cal;
            cap_k = phase[0] ? cap_b : cap_a;

            // Electrode signal and common mode
            v_source = (inp - inn) / 2.0 + amp_offset / 2.0;
            vcm = (inp + inn) / 2.0;
            if (cal)
                vcm_reset = vcm;

            // Trim at the OTA input, with the half step while cal is high
            dac = (31.5 - trim_code()) * DAC_STEP + (cal ? DAC_HALF : 0.0);

            // Input plate charged through the source and the chopper, backward Euler
            feedback = chop * out;
            r_in = SOURCE_OHMS + RON_IN;
            if (cal) begin
                plate = 0.0;
                gate_charge = -(CFB * feedback);
                plate_charge = 0.0;
                gate = 0.0;
            end else begin
                den = 1.0 + r_in * CIN * (1.0 - CIN / CTOTAL) / H;
                plate = (chop * v_source + r_in * (CIN * (CFB * feedback + gate_charge) / CTOTAL + plate_charge) / H) / den;
                gate = (CIN * plate + CFB * feedback + gate_charge) / CTOTAL;
                plate_charge = CIN * (plate - gate);

                // Common mode through the mismatch of Cin and of the chopped input switches
                gate = gate + cin_mismatch * CIN * (vcm - vcm_reset) / (2.0 * CTOTAL)
                            + chop * ron_mismatch * RON_IN * CIN * (vcm - vcm_last) / H * CIN / (2.0 * CTOTAL);
            end
            vcm_last = vcm;

            // OTA input with offset, trim and noise. In calibration the OTA's pole at node a leaves a few
            // microvolts of noise against a step of 0.6 mV, so the model adds none there.
            noise = 0.0;
            if (noise_density > 0.0 && !cal)
                noise = noise_density * CIN / CTOTAL * $sqrt(1.0 / (2.0 * H)) * $dist_normal(noise_seed, 0, 1000000) / 2.0e6;
            x = gate + (ota_offset + dac) / 2.0 + noise;

            // Node a, from the OTA, the connected capacitor and R_S to stage 2
            g_sw = connected ? 1.0 / RSW : 0.0;
            g_s = output_on ? 1.0 / (RS + RON_OUT) : 0.0;
            node_a = (GM1 * x + g_sw * sign_k * cap_k + g_s * chop * gate2) / (1.0 / RO1 + g_sw + g_s);
            node_a = clamp(node_a, SWING1 / 2.0);

            // Network capacitor charge
            i_k = g_sw * (node_a - sign_k * cap_k);
            if (phase[0])
                cap_b = cap_b + sign_k * i_k * H / (2.0 * CNET);
            else
                cap_a = cap_a + sign_k * i_k * H / (2.0 * CNET);

            // Stage 2: clamped in calibration, tied gate to drain while run leads cal, Miller otherwise
            i_s = chop * g_s * (node_a - chop * gate2);
            i_load = -GM2 * gate2 - out / RO2;
            if (cal && !run) begin
                gate2 = 0.0;
                out = 0.0;
            end else if (cal) begin
                gate2 = gate2 + (i_s + i_load) * H / (CGATE2 + CSTAGE);
                out = gate2;
            end else begin
                det = CGATE2 * CSTAGE + CM * (CGATE2 + CSTAGE);
                ds = ((CSTAGE + CM) * i_s + CM * i_load) / det;
                dout = (CM * i_s + (CGATE2 + CM) * i_load) / det;
                gate2 = gate2 + ds * H;
                out = clamp(out + dout * H, SWING2 / 2.0);
            end

            if (!powered) begin
                node_a = 0.0;
                gate_charge = 0.0;
                cap_a = 0.0;
                cap_b = 0.0;
                gate2 = 0.0;
                out = 0.0;
            end

            // Outputs: outp follows inp
            outp = powered ? VOCM - out : vss;
            outn = powered ? VOCM + out : vss;
            // Pins sit below the electrodes by the source resistance times the chopped plate current
            vpin_p = vcm + (cal ? 0.0 : v_source - SOURCE_OHMS * (v_source - chop * plate) / r_in);
            vpin_n = 2.0 * vcm - vpin_p;
        end
    end

endmodule

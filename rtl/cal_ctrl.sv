// Offset calibration controller
// A precision of one tick per 100 ns lets ngspice step back inside a tick without a time reversal in d_cosim.
`timescale 100ns / 100ns

module cal_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       cmp,
    output logic       cal,
    output logic       run,
    output logic       done,
    output logic       strobe,
    output logic [5:0] trim
);

    // Wait 100 us for the bias, about twice the start-up bench's worst settling time
    localparam int WAIT_CYCLES = 16;
    localparam int BIT_CYCLES = 8;
    localparam int BIT_SHIFT = $clog2(BIT_CYCLES);
    localparam int LAST_CYCLE = WAIT_CYCLES + 6 * BIT_CYCLES - 1;
    localparam int LEAD_CYCLES = 16;
    localparam int DONE_CYCLE = LAST_CYCLE + LEAD_CYCLES;

    logic [6:0] cycle;
    logic [2:0] bit_index;
    logic       bit_end;

    // Current trial bit and the last cycle of its slot
    assign bit_index = 3'd5 - 3'((cycle - 7'(WAIT_CYCLES)) >> BIT_SHIFT);
    assign bit_end = (cycle >= 7'(WAIT_CYCLES)) && (cycle <= 7'(LAST_CYCLE)) && (cycle[BIT_SHIFT-1:0] == BIT_SHIFT'(BIT_CYCLES - 1));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle <= '0;
            cal <= 1'b1;
            run <= 1'b0;
            done <= 1'b0;
            trim <= 6'b100000;
        end else if (!en) begin
            cycle <= '0;
            cal <= 1'b1;
            run <= 1'b0;
            done <= 1'b0;
            trim <= 6'b100000;
        end else if (!done) begin
            cycle <= cycle + 7'd1;

            // Keep the trial bit while the output is still high, then try the next one
            if (bit_end) begin
                trim[bit_index] <= cmp;
                if (bit_index != 3'd0)
                    trim[bit_index - 3'd1] <= 1'b1;
            end

            // Start the clocks after the last decision, and let cal fall once the network has settled.
            // While run leads cal, the top runs the output chopper into stage 2 with its gates tied to
            // its drains, so the loop closes from its own operating point.
            if (cycle == 7'(LAST_CYCLE))
                run <= 1'b1;
            if (cycle == 7'(DONE_CYCLE)) begin
                cal <= 1'b0;
                done <= 1'b1;
            end
        end
    end

    // Open the comparator clock for the last cycle of each bit only.
    // The enable changes on the falling edge so that the gated clock has no glitch.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            strobe <= 1'b0;
        else
            strobe <= en && !done && (cycle >= 7'(WAIT_CYCLES)) && (cycle < 7'(LAST_CYCLE)) &&
                      (cycle[BIT_SHIFT-1:0] == BIT_SHIFT'(BIT_CYCLES - 2));
    end

endmodule

`timescale 1ns / 1ps

// Output logic of the modulator. Every rising clock edge registers code, the ones count of the
// stage-1 thermometer code d1, so a bubble costs one level at most. overload is asserted after
// eight stage-2 codes in a row at either rail (d2 all zeros or all ones) and cleared by the first
// code off the rails. After each rising edge both outputs belong to the clock period it ended.
module smash_dout (
    input  logic       clk,
    input  logic       rst,
    input  logic [7:0] d1,
    input  logic [7:0] d2,
    output logic [3:0] code,
    output logic       overload
);

    localparam int RunLength = 8;

    logic       saturated;
    logic [3:0] run;
    logic [3:0] run_next;
    logic [3:0] ones;

    // Stage 2 latches d2 about 2.5 ns after the rising edge (L2), too close to sample it there,
    // so d2 is taken at the falling edge, mid-way through its hold. d1 is latched at the falling
    // edge (L1) and held by its SR latch, so the rising edge meets it 50 ns after it settled.
    always_ff @(negedge clk) begin
        if (rst)
            saturated <= 1'b0;
        else
            saturated <= (d2 == 8'h00) || (d2 == 8'hff);
    end

    // ones count, with bubbles counted as they are
    always_comb begin
        ones = '0;
        for (int k = 0; k < 8; k++)
            ones = ones + {3'b000, d1[k]};
    end

    // run of saturated codes, held at RunLength
    assign run_next = !saturated ? 4'd0 : (run == RunLength) ? run : run + 4'd1;

    // Reset gives code 4, the mid-scale level, so a filter after us starts from a zero input.
    always_ff @(posedge clk) begin
        if (rst) begin
            code     <= 4'd4;
            run      <= '0;
            overload <= 1'b0;
        end else begin
            code     <= ones;
            run      <= run_next;
            overload <= (run_next == RunLength);
        end
    end

endmodule

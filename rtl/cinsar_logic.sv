`timescale 1ps / 1ps
// The Icarus bridge of d_cosim counts time in steps of the time unit, so the unit is kept at 1 ps.

// SAR controller for the Cinsar converter. A 4-bit counter runs every conversion in 16 clocks: four clocks of
// tracking, ten comparator decisions from the MSB down with monotonic switching of the DAC arrays, one clock to
// capture the LSB and one to present DOUT with DVALID. Out of reset the counter is parked in cycle 15, so the first
// rising edge starts a conversion, and DVALID is held low until the second conversion because the bootstrap
// capacitors are still charging during the first.
module cinsar_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    input  logic [5:0] trim,
    output logic       sample,
    output logic       cmp_clk,
    output logic [8:0] dac_p,
    output logic [8:0] dac_n,
    output logic [5:0] trim_p,
    output logic [5:0] trim_n,
    output logic [9:0] dout,
    output logic       dvalid
);

    localparam logic [3:0] TrimLoad = 4'd2;
    localparam logic [3:0] LastSample = 4'd3;
    localparam logic [3:0] FirstCompare = 4'd4;
    localparam logic [3:0] LastCompare = 4'd13;
    localparam logic [3:0] LastCycle = 4'd15;

    logic [3:0] cycle;
    logic [3:0] next_cycle;
    logic [9:0] result;
    logic       compare_en;
    logic       primed;
    logic [5:0] trim_meta;
    logic [5:0] trim_sync;
    logic [5:0] trim_code;

    assign next_cycle = cycle + 4'd1;

    // Cycle counter and sampling
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle  <= LastCycle;
            sample <= 1'b0;
        end else begin
            cycle  <= next_cycle;
            sample <= (next_cycle <= LastSample);
        end
    end

    // Comparator clock gate
    // The enable changes only on the rising edge, while ~clk is already low, so the AND gives no glitch.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            compare_en <= 1'b0;
        else
            compare_en <= (next_cycle >= FirstCompare) && (next_cycle <= LastCompare);
    end

    assign cmp_clk = compare_en & ~clk;

    // Decisions and monotonic switching
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            result <= '0;
            dac_p  <= '0;
            dac_n  <= '0;
        end else if (next_cycle == 4'd0) begin
            dac_p <= '0;
            dac_n <= '0;
        end else if (cycle >= FirstCompare && cycle <= LastCompare) begin
            result[LastCompare - cycle] <= cmp;
            if (cycle != LastCompare) begin
                dac_p[LastCompare - cycle - 4'd1] <= cmp;
                dac_n[LastCompare - cycle - 4'd1] <= ~cmp;
            end
        end
    end

    // Output register
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            dout   <= '0;
            dvalid <= 1'b0;
            primed <= 1'b0;
        end else if (next_cycle == LastCycle) begin
            dout   <= result;
            dvalid <= primed;
            primed <= 1'b1;
        end else begin
            dvalid <= 1'b0;
        end
    end

    // Trim synchroniser
    // The code is loaded once per conversion, at the edge into cycle 2, while the input is still tracking, so every
    // decision of a conversion sees the same trim load. A load at cycle 0 would miss a write made in cycle 14 by the
    // two synchroniser flops, and the second DVALID after that write would still carry the old code.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim_meta <= '0;
            trim_sync <= '0;
            trim_code <= 6'b100000;
        end else begin
            trim_meta <= trim;
            trim_sync <= trim_meta;
            if (next_cycle == TrimLoad)
                trim_code <= trim_sync ^ 6'b100000;
        end
    end

    assign trim_p = trim_code;
    assign trim_n = ~trim_code;

endmodule

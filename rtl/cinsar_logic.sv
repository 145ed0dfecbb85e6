`timescale 1ps / 1ps
// The Icarus bridge of d_cosim counts time in steps of the time unit, so the unit is kept at 1 ps.

// SAR controller for the Cinsar converter. A 4-bit counter runs every conversion in 16 clocks: four clocks of
// tracking, ten comparator decisions from the MSB down with monotonic switching of the DAC arrays, then one clock in
// which the arrays return to reset and the top plates are shorted, and one in which the comparator decides on the
// shorted plates while DOUT is presented with DVALID. With TRACK high that shorted decision runs the offset loop: it
// probes the trim code one above and one below the code in force in turn, and moves the code one step when four
// probes in a row on one side say it is off. Out of reset the counter is parked in cycle 15, so the first rising edge
// starts a conversion, and DVALID is held low until the second conversion because the bootstrap capacitors are still
// charging during the first, and with TRACK high until the code searched in conversions 1 to 6 has loaded.
module cinsar_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    input  logic [5:0] trim,
    input  logic       track,
    output logic       sample,
    output logic       cmp_clk,
    output logic       plate_short,
    output logic [8:0] dac_p,
    output logic [8:0] dac_n,
    output logic [5:0] trim_p,
    output logic [5:0] trim_n,
    output logic [5:0] trim_out,
    output logic [9:0] dout,
    output logic       dvalid
);

    localparam logic [3:0] TrimLoad = 4'd2;
    localparam logic [3:0] LastSample = 4'd3;
    localparam logic [3:0] FirstCompare = 4'd4;
    localparam logic [3:0] LastCompare = 4'd13;
    localparam logic [3:0] ShortCycle = 4'd14;
    localparam logic [3:0] LastCycle = 4'd15;

    localparam logic [5:0] CodeMin = 6'd0;
    localparam logic [5:0] CodeMax = 6'd63;
    localparam logic [2:0] Agree = 3'd4;
    localparam logic [2:0] SearchWait = 3'd6;
    localparam logic [2:0] SearchDone = 3'd7;

    logic [3:0] cycle;
    logic [3:0] next_cycle;
    logic [9:0] result;
    logic       compare_en;
    logic       primed;

    logic [5:0] trim_meta;
    logic [5:0] trim_sync;
    logic       track_meta;
    logic       track_sync;

    logic [5:0] code;
    logic [5:0] load_code;
    logic [5:0] probe_code;
    logic [5:0] drive;
    logic       fresh;
    logic       tracking;
    logic       acquiring;
    logic [2:0] trial_bit;
    logic [5:0] search_code;
    logic       probe_up;
    logic [2:0] up_count;
    logic [2:0] down_count;
    logic       step_up;
    logic       step_down;
    logic       shorted_decision;

    assign next_cycle = cycle + 4'd1;

    // Cycle counter, sampling and plate short
    // The short opens on the edge on which sample rises. The bootstrap's own delay keeps the sampling switches off
    // until the short's gate is low.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle       <= LastCycle;
            sample      <= 1'b0;
            plate_short <= 1'b0;
        end else begin
            cycle       <= next_cycle;
            sample      <= (next_cycle <= LastSample);
            plate_short <= (next_cycle >= ShortCycle);
        end
    end

    // Comparator clock gate
    // The enable changes only on the rising edge, while ~clk is already low, so the AND gives no glitch.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            compare_en <= 1'b0;
        else
            compare_en <= (next_cycle >= FirstCompare && next_cycle <= LastCompare) || next_cycle == LastCycle;
    end

    assign cmp_clk = compare_en & ~clk;

    // Decisions and monotonic switching
    // Bit 0 switches no capacitor, so the arrays return to reset on the edge that captures it.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            result <= '0;
            dac_p  <= '0;
            dac_n  <= '0;
        end else begin
            if (cycle >= FirstCompare && cycle <= LastCompare)
                result[LastCompare - cycle] <= cmp;
            if (next_cycle == ShortCycle) begin
                dac_p <= '0;
                dac_n <= '0;
            end else if (cycle >= FirstCompare && cycle < LastCompare) begin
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
            dvalid <= primed && !acquiring;
            primed <= 1'b1;
        end else begin
            dvalid <= 1'b0;
        end
    end

    // Synchronisers for TRIM and TRACK
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim_meta  <= '0;
            trim_sync  <= '0;
            track_meta <= 1'b0;
            track_sync <= 1'b0;
        end else begin
            trim_meta  <= trim;
            trim_sync  <= trim_meta;
            track_meta <= track;
            track_sync <= track_meta;
        end
    end

    // Code loaded at the edge into cycle 2
    // The code in force changes only there, while the input is still tracking, so every decision of a conversion sees
    // one trim load. A load at cycle 0 would miss a TRIM write made in cycle 14 by the two synchroniser flops.
    always_comb begin
        if (fresh || !track_sync)
            load_code = trim_sync ^ 6'b100000;
        else if (acquiring)
            load_code = trial_bit == SearchDone ? search_code : code;
        else if (step_up)
            load_code = code == CodeMax ? code : code + 6'd1;
        else if (step_down)
            load_code = code == CodeMin ? code : code - 6'd1;
        else
            load_code = code;
    end

    // Probe code for the shorted decision
    // At the ends of the range the probe stays on the code itself, and the step it might call for is dropped.
    always_comb begin
        if (acquiring && trial_bit < SearchWait)
            probe_code = search_code | (6'd1 << trial_bit);
        else if (acquiring || !tracking)
            probe_code = code;
        else if (probe_up)
            probe_code = code == CodeMax ? code : code + 6'd1;
        else
            probe_code = code == CodeMin ? code : code - 6'd1;
    end

    // The shorted decision counts only where a cycle-15 cmp_clk fired, never at the first edge after reset. primed
    // marks that, as compare_en does, but compare_en must drive the clock gate alone for the gate check in the SDC.
    assign shorted_decision = cycle == LastCycle && primed;

    // Offset loop and acquisition
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code        <= 6'b100000;
            fresh       <= 1'b1;
            tracking    <= 1'b0;
            acquiring   <= 1'b0;
            trial_bit   <= SearchWait;
            search_code <= '0;
            probe_up    <= 1'b1;
            up_count    <= '0;
            down_count  <= '0;
            step_up     <= 1'b0;
            step_down   <= 1'b0;
        end else if (next_cycle == TrimLoad) begin
            code      <= load_code;
            fresh     <= 1'b0;
            tracking  <= track_sync;
            step_up   <= 1'b0;
            step_down <= 1'b0;
            if (fresh) begin
                acquiring   <= track_sync;
                trial_bit   <= SearchWait;
                search_code <= '0;
            end else if (!track_sync || trial_bit == SearchDone) begin
                acquiring <= 1'b0;
            end
            if (!track_sync || acquiring) begin
                up_count   <= '0;
                down_count <= '0;
            end
        end else if (shorted_decision && acquiring) begin
            // conversion 0 only starts the search; conversions 1 to 6 each decide one bit from the MSB
            if (trial_bit == SearchWait) begin
                trial_bit <= 3'd5;
            end else if (trial_bit < SearchWait) begin
                search_code[trial_bit] <= cmp;
                trial_bit <= trial_bit == 3'd0 ? SearchDone : trial_bit - 3'd1;
            end
        end else if (shorted_decision && tracking) begin
            // A 1 at k+1 says k is too low, a 0 at k-1 says it is too high, and the other results say nothing.
            probe_up <= !probe_up;
            if (probe_up) begin
                if (cmp) begin
                    down_count <= '0;
                    if (up_count == Agree - 3'd1) begin
                        step_up  <= 1'b1;
                        up_count <= '0;
                    end else begin
                        up_count <= up_count + 3'd1;
                    end
                end else begin
                    up_count <= '0;
                end
            end else begin
                if (!cmp) begin
                    up_count <= '0;
                    if (down_count == Agree - 3'd1) begin
                        step_down  <= 1'b1;
                        down_count <= '0;
                    end else begin
                        down_count <= down_count + 3'd1;
                    end
                end else begin
                    down_count <= '0;
                end
            end
        end
    end

    // Trim drivers
    // They take the probe in cycles 14 and 15 and the code in force for the rest of the conversion.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            drive <= 6'b100000;
        else if (next_cycle == TrimLoad)
            drive <= load_code;
        else if (next_cycle == ShortCycle)
            drive <= probe_code;
        else if (next_cycle == 4'd0)
            drive <= code;
    end

    assign trim_p = drive;
    assign trim_n = ~drive;
    assign trim_out = code ^ 6'b100000;

endmodule

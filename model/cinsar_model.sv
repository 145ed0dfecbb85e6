`timescale 1ps / 1ps

// Real-number model of the Cinsar converter around its own controller (rtl/cinsar_logic.sv, unchanged). The
// sampling switches, both capacitor arrays and the comparator are replaced by their equations, with parameters
// from the block runs of the bench that starts the simulation. Each parameter is a plusarg, and a missing one
// stops the run unless +nominal asks for the design's nominal values.
module cinsar_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [5:0] trim,
    input  logic       track,
    input  real        vinp,
    input  real        vinn,
    input  real        vdd,
    output logic [5:0] trim_out,
    output logic [9:0] dout,
    output logic       dvalid
);

    localparam int Bits = 9;
    localparam real Boltzmann = 1.380649e-23;

    // controller
    logic       sample;
    logic       cmp_clk;
    logic       plate_short;
    logic       cmp;
    logic [8:0] dac_p;
    logic [8:0] dac_n;
    logic [5:0] trim_p;
    logic [5:0] trim_n;

    cinsar_logic logic_core (
        .clk(clk), .rst_n(rst_n), .cmp(cmp), .trim(trim), .track(track),
        .sample(sample), .cmp_clk(cmp_clk), .plate_short(plate_short), .dac_p(dac_p), .dac_n(dac_n),
        .trim_p(trim_p), .trim_n(trim_n), .trim_out(trim_out), .dout(dout), .dvalid(dvalid)
    );

    // parameters
    real vref;
    real vcm;
    real temp_c;
    real vdd_trim;
    real sw_a1;
    real sw_a2;
    real sw_a3;
    real cap_p [0:Bits];
    real cap_n [0:Bits];
    real cap_up_p [0:Bits - 1];
    real cap_up_n [0:Bits - 1];
    real cpar_p;
    real cpar_n;
    localparam int MaxPoints = 8;
    real offset_v [0:MaxPoints - 1];
    real offset_cm [0:MaxPoints - 1];
    int points;
    real trim_ref;
    real trim_step;
    real supply_slope;
    real noise_rms;
    real decision_ps;
    integer seed;
    bit nominal;
    bit noise_on;

    // How far a decision's common mode may lie outside the measured points before the run stops
    localparam real CommonModeMargin = 0.05;

    task automatic fetch(input string name, input real fallback, output real value);
        if (!$value$plusargs({name, "=%f"}, value)) begin
            if (!nominal)
                $fatal(1, "missing plusarg +%s", name);
            value = fallback;
        end
    endtask

    initial begin
        nominal = $test$plusargs("nominal");
        fetch("vref", 1.2, vref);
        fetch("vcm", 0.6, vcm);
        fetch("temp_c", 27.0, temp_c);
        fetch("vdd_trim", 1.8, vdd_trim);
        fetch("sw_a1", 1.0, sw_a1);
        fetch("sw_a2", 0.0, sw_a2);
        fetch("sw_a3", 0.0, sw_a3);

        // One unit is 9.2 fF. Bit k has 2^(k-1) units that fall from VREF on its own side's control and as many
        // that rise from ground on the other side's, bit 0 one falling unit, and index 9 is the unswitched unit.
        for (int k = 0; k <= Bits; k++) begin
            fetch($sformatf("cap_p%0d", k), 9.2e-15 * (k == 0 || k == Bits ? 1 : (1 << (k - 1))), cap_p[k]);
            fetch($sformatf("cap_n%0d", k), 9.2e-15 * (k == 0 || k == Bits ? 1 : (1 << (k - 1))), cap_n[k]);
        end
        for (int k = 0; k < Bits; k++) begin
            fetch($sformatf("cap_up_p%0d", k), k == 0 ? 0.0 : 9.2e-15 * (1 << (k - 1)), cap_up_p[k]);
            fetch($sformatf("cap_up_n%0d", k), k == 0 ? 0.0 : 9.2e-15 * (1 << (k - 1)), cap_up_n[k]);
        end
        fetch("cpar_p", 0.3e-12, cpar_p);
        fetch("cpar_n", 0.3e-12, cpar_n);

        // trip points against common mode, in rising order of common mode
        if (!$value$plusargs("offset_points=%d", points))
            points = nominal ? 1 : 0;
        if (points < 1 || points > MaxPoints)
            $fatal(1, "offset_points must be 1 to %0d", MaxPoints);
        for (int i = 0; i < points; i++) begin
            fetch($sformatf("offset_cm%0d", i), vcm, offset_cm[i]);
            fetch($sformatf("offset_v%0d", i), 0.0, offset_v[i]);
            if (i > 0 && offset_cm[i] <= offset_cm[i - 1])
                $fatal(1, "offset points must rise in common mode");
        end
        fetch("trim_ref", 0.0, trim_ref);
        fetch("trim_step", 1.2e-3, trim_step);
        fetch("supply_slope", 0.0, supply_slope);
        fetch("noise_rms", 0.0, noise_rms);

        // Decision time only places the decision inside its half cycle, so it has a default.
        if (!$value$plusargs("decision_ps=%f", decision_ps))
            decision_ps = 2000.0;
        if (!$value$plusargs("seed=%d", seed))
            seed = 1;
        noise_on = !$test$plusargs("noiseless");
    end

    // array totals
    function automatic real total(input bit side_n);
        real sum = side_n ? cpar_n : cpar_p;
        for (int k = 0; k <= Bits; k++)
            sum += side_n ? cap_n[k] : cap_p[k];
        for (int k = 0; k < Bits; k++)
            sum += side_n ? cap_up_n[k] : cap_up_p[k];
        return sum;
    endfunction

    function automatic real gaussian();
        return 1.0e-6 * $dist_normal(seed, 0, 1000000);
    endfunction

    // sampling switch, one side
    function automatic real switch_out(input real vin);
        real x = vin - vcm;
        return vcm + sw_a1 * x + sw_a2 * x * x + sw_a3 * x * x * x;
    endfunction

    // top plate after its own controls took bottom plates from VREF to ground and the other side's took them up
    function automatic real top_plate(input real held, input logic [8:0] own, input logic [8:0] other, input bit side_n);
        real moved = 0.0;
        for (int k = 0; k < Bits; k++) begin
            if (own[k])
                moved += side_n ? cap_n[k] : cap_p[k];
            if (other[k])
                moved -= side_n ? cap_up_n[k] : cap_up_p[k];
        end
        return held - vref * moved / total(side_n);
    endfunction

    // trip point against input common mode, trim code and supply
    function automatic real trip_point(input real common_mode, input int code, input real supply);
        real offset;
        if (common_mode < offset_cm[0] - CommonModeMargin || common_mode > offset_cm[points - 1] + CommonModeMargin)
            $fatal(1, "decision at %.3f V common mode, outside the measured %.3f to %.3f V",
                   common_mode, offset_cm[0], offset_cm[points - 1]);
        if (common_mode <= offset_cm[0])
            offset = offset_v[0];
        else if (common_mode >= offset_cm[points - 1])
            offset = offset_v[points - 1];
        else
            for (int i = 0; i < points - 1; i++)
                if (common_mode >= offset_cm[i] && common_mode <= offset_cm[i + 1])
                    offset = offset_v[i] + (offset_v[i + 1] - offset_v[i])
                             * (common_mode - offset_cm[i]) / (offset_cm[i + 1] - offset_cm[i]);
        return offset + trim_step * (code - trim_ref) + supply_slope * (supply - vdd_trim);
    endfunction

    // Noiseless code of one conversion, the reference of the logic testbench
    function automatic logic [9:0] ideal_code(input real vp, input real vn, input int code, input real supply);
        logic [9:0] result = '0;
        logic [8:0] switched_p = '0;
        logic [8:0] switched_n = '0;
        real held_p = switch_out(vp);
        real held_n = switch_out(vn);
        for (int bit_index = Bits; bit_index >= 0; bit_index--) begin
            real top_p = top_plate(held_p, switched_p, switched_n, 1'b0);
            real top_n = top_plate(held_n, switched_n, switched_p, 1'b1);
            result[bit_index] = (top_p - top_n) > trip_point(0.5 * (top_p + top_n), code, supply);
            if (bit_index > 0) begin
                switched_p[bit_index - 1] = result[bit_index];
                switched_n[bit_index - 1] = !result[bit_index];
            end
        end
        return result;
    endfunction

    // sample and hold with kT/C noise on each side
    real held_p;
    real held_n;

    always @(negedge sample) begin
        held_p = switch_out(vinp);
        held_n = switch_out(vinn);
        if (noise_on) begin
            held_p += $sqrt(Boltzmann * (temp_c + 273.15) / total(1'b0)) * gaussian();
            held_n += $sqrt(Boltzmann * (temp_c + 273.15) / total(1'b1)) * gaussian();
        end
    end

    // comparator and SR latch
    // The decision lands decision_ps after cmp_clk rises and holds until the next evaluation, as the latch does.
    real top_p;
    real top_n;
    real threshold;
    logic decision;

    // With the short closed the arrays are back in reset and both plates settle to their charge-weighted mean.
    always @(posedge cmp_clk) begin
        top_p = top_plate(held_p, dac_p, dac_n, 1'b0);
        top_n = top_plate(held_n, dac_n, dac_p, 1'b1);
        if (plate_short) begin
            top_p = (total(1'b0) * top_p + total(1'b1) * top_n) / (total(1'b0) + total(1'b1));
            top_n = top_p;
        end
        threshold = trip_point(0.5 * (top_p + top_n), int'(trim_p) - 32, vdd);
        if (noise_on)
            threshold += noise_rms * gaussian();
        decision = (top_p - top_n) > threshold;
        cmp <= #(decision_ps) decision;
    end

    initial cmp = 1'b0;

endmodule

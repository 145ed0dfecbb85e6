`timescale 1ps / 1ps

// Self-checking testbench of the controller inside the real-number model, run noiseless.
module logic_check;

    localparam int Conversions = 3000;
    localparam int Resets = 8;
    localparam int HalfPeriod = 6250;
    localparam int Period = 2 * HalfPeriod;
    localparam real Beside = 1.0e-6;
    localparam real Span = 1.6;
    localparam int Reported = 20;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic [5:0] trim = 6'd0;
    logic       track = 1'b0;
    logic [5:0] trim_out;
    real        vinp = 0.6;
    real        vinn = 0.6;
    real        vdd = 1.8;
    logic [9:0] dout;
    logic       dvalid;

    cinsar_model dut (
        .clk(clk), .rst_n(rst_n), .trim(trim), .track(track), .vinp(vinp), .vinn(vinn), .vdd(vdd),
        .trim_out(trim_out), .dout(dout), .dvalid(dvalid)
    );

    always #HalfPeriod clk = ~clk;

    // random streams
    localparam int Stimulus = 0;
    localparam int Trims = 1;
    localparam int Resetting = 2;

    integer stimulus_seed = 11;
    integer trim_seed = 23;
    integer reset_seed = 37;

    function automatic int unsigned draw(input int stream);
        int value;
        case (stream)
            Stimulus: value = $random(stimulus_seed);
            Trims: value = $random(trim_seed);
            default: value = $random(reset_seed);
        endcase
        return $unsigned(value);
    endfunction

    function automatic int pick(input int stream, input int count);
        return draw(stream) % count;
    endfunction

    function automatic real uniform(input real low, input real high);
        return low + (high - low) * (draw(Stimulus) / 4294967296.0);
    endfunction

    // bookkeeping
    int cycle = 15;
    int started = 0;
    int finished_since_reset = 0;
    bit in_flight = 1'b0;
    bit checking = 1'b0;

    string      kind;
    real        input_p;
    real        input_n;
    real        supply;
    int         trim_in_force;
    logic [9:0] expected;
    bit         trims_seen [0:63];

    int checked = 0;
    int lost = 0;
    int unreported = 0;
    int random_inputs = 0;
    int zero_inputs = 0;
    int end_inputs = 0;
    int beyond_inputs = 0;
    int threshold_inputs = 0;
    int straddled = 0;
    int bottom_codes = 0;
    int top_codes = 0;
    int mismatches = 0;
    int missing = 0;
    int extra = 0;
    int unknown = 0;
    int unsaturated = 0;
    int failures = 0;
    int pulses = 0;
    int expected_pulses = 0;

    event conversion_start;

    task automatic fail(input string message);
        failures++;
        if (failures <= Reported)
            $display("FAIL at %0t ps, conversion %0d, cycle %0d: %s", $time, started, cycle, message);
    endtask

    // Input at which the noiseless code first reaches target, by bisection on the model's own reference
    function automatic real crossing(input int target, input real common_mode, input int code, input real voltage);
        real below = -Span;
        real above = Span;
        real middle;
        for (int step = 0; step < 32; step++) begin
            middle = 0.5 * (below + above);
            if (dut.ideal_code(common_mode + 0.5 * middle, common_mode - 0.5 * middle, code, voltage) >= target)
                above = middle;
            else
                below = middle;
        end
        return 0.5 * (below + above);
    endfunction

    function automatic logic [9:0] code_at(input real difference, input real common_mode, input int code,
                                          input real voltage);
        return dut.ideal_code(common_mode + 0.5 * difference, common_mode - 0.5 * difference, code, voltage);
    endfunction

    // One conversion's input, chosen at the edge into cycle 0 and held to the next
    task automatic start_conversion();
        real common_mode;
        real difference;
        real threshold;
        int choice;
        int target;

        started++;
        in_flight = 1'b1;
        trim_in_force = int'($signed(trim));
        trims_seen[trim_in_force + 32] = 1'b1;
        supply = uniform(1.62, 1.98);
        common_mode = uniform(0.5, 0.7);
        choice = pick(Stimulus, 100);

        if (choice < 5) begin
            kind = "zero";
            difference = 0.0;
            zero_inputs++;
        end else if (choice < 15) begin
            kind = "full-scale end";
            target = choice < 10 ? 1 : 1023;
            difference = crossing(target, common_mode, trim_in_force, supply)
                         + (pick(Stimulus, 2) ? Beside : -Beside);
            end_inputs++;
        end else if (choice < 25) begin
            kind = "beyond full scale";
            if (choice < 20)
                difference = uniform(-1.3, crossing(1, common_mode, trim_in_force, supply) - 1.0e-3);
            else
                difference = uniform(crossing(1023, common_mode, trim_in_force, supply) + 1.0e-3, 1.3);
            if (code_at(difference, common_mode, trim_in_force, supply) != (choice < 20 ? 10'd0 : 10'd1023)) begin
                unsaturated++;
                fail($sformatf("reference code %0d beyond full scale (%.6f V)",
                               code_at(difference, common_mode, trim_in_force, supply), difference));
            end
            beyond_inputs++;
        end else if (choice < 55) begin
            // major carries half the time, any code otherwise
            kind = "beside a threshold";
            if (pick(Stimulus, 2))
                target = (1 << pick(Stimulus, 10)) * (1 + 2 * pick(Stimulus, 1 << 9)) % 1024;
            else
                target = 1 + pick(Stimulus, 1023);
            threshold = crossing(target, common_mode, trim_in_force, supply);
            if (code_at(threshold - Beside, common_mode, trim_in_force, supply)
                != code_at(threshold + Beside, common_mode, trim_in_force, supply))
                straddled++;
            difference = threshold + (pick(Stimulus, 2) ? Beside : -Beside);
            threshold_inputs++;
        end else begin
            kind = "random";
            difference = uniform(-1.15, 1.15);
            random_inputs++;
        end

        input_p = common_mode + 0.5 * difference;
        input_n = common_mode - 0.5 * difference;
        vinp = input_p;
        vinn = input_n;
        vdd = supply;
        expected = dut.ideal_code(input_p, input_n, trim_in_force, supply);
        -> conversion_start;
    endtask

    // Reference sequence of the controller: parked in cycle 15 under reset, 16 cycles a conversion
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            if (in_flight)
                lost++;
            in_flight = 1'b0;
            cycle = 15;
            finished_since_reset = 0;
        end else begin
            cycle = (cycle + 1) % 16;
            if (cycle == 0)
                start_conversion();
            if (cycle == 15 && in_flight)
                finished_since_reset++;
        end
    end

    // New TRIM every cycle, well clear of the rising edge
    always @(posedge clk) begin
        #(500 + pick(Trims, Period - 1000));
        trim = draw(Trims);
    end

    function automatic bit known(input logic [63:0] value, input int width);
        for (int index = 0; index < width; index++)
            if (value[index] !== 1'b0 && value[index] !== 1'b1)
                return 1'b0;
        return 1'b1;
    endfunction

    always @(posedge dvalid)
        pulses++;

    // Checks half a cycle after the registers move
    always @(negedge clk) begin
        if (checking) begin
            if (!known({dvalid, dout}, 11)
                || !known({dut.sample, dut.cmp_clk, dut.cmp, dut.dac_p, dut.dac_n, dut.trim_p, dut.trim_n}, 33)) begin
                unknown++;
                fail($sformatf("unknown output, dvalid %b dout %b", dvalid, dout));
            end else if (rst_n && cycle == 15 && in_flight && finished_since_reset >= 2) begin
                expected_pulses++;
                if (dvalid !== 1'b1) begin
                    missing++;
                    fail("no DVALID");
                end else begin
                    checked++;
                    if (expected == 10'd0)
                        bottom_codes++;
                    if (expected == 10'd1023)
                        top_codes++;
                    if (dout !== expected) begin
                        mismatches++;
                        fail($sformatf("DOUT %0d, expected %0d (%s, trim %0d, vinp %.7f V, vinn %.7f V, vdd %.3f V)",
                                       dout, expected, kind, trim_in_force, input_p, input_n, supply));
                    end
                end
            end else begin
                if (rst_n && cycle == 15 && in_flight)
                    unreported++;
                if (dvalid !== 1'b0) begin
                    extra++;
                    fail("DVALID where none is due");
                end
            end
        end

        if (rst_n && cycle == 15 && started == Conversions)
            finish_run();
    end

    task automatic finish_run();
        int trim_codes = 0;
        foreach (trims_seen[index])
            trim_codes += trims_seen[index];
        if (pulses != expected_pulses)
            fail($sformatf("%0d DVALID pulses for %0d conversions due", pulses, expected_pulses));

        $display("logic_check: %0d conversions, %0d codes checked, %0d lost to reset, %0d without DVALID after reset",
                 started, checked, lost, unreported);
        $display("inputs: %0d random, %0d zero, %0d full-scale end, %0d beyond full scale, %0d beside a threshold",
                 random_inputs, zero_inputs, end_inputs, beyond_inputs, threshold_inputs);
        $display("thresholds with a code on either side: %0d of %0d; codes 0 and 1023 checked: %0d and %0d",
                 straddled, threshold_inputs, bottom_codes, top_codes);
        $display("trim codes in force: %0d of 64; resets: %0d", trim_codes, Resets + 1);
        $display("mismatched %0d, missing %0d, extra %0d, unknown %0d, unsaturated reference %0d",
                 mismatches, missing, extra, unknown, unsaturated);
        $display("failures = %0d", failures);
        $finish;
    endtask

    // Reset pulse over two to four rising edges
    task automatic reset_pulse();
        rst_n = 1'b0;
        repeat (2 + pick(Resetting, 3))
            @(posedge clk);
        #(300 + pick(Resetting, Period - 600));
        rst_n = 1'b1;
    endtask

    // Start-up reset, then asynchronous resets at random points of conversions
    // The fifth reset lands in the first conversion after the fourth, before that conversion could report.
    initial begin
        int target;

        #1000;
        checking = 1'b1;
        reset_pulse();

        for (int count = 1; count <= Resets; count++) begin
            if (count == 5)
                target = started + 1;
            else
                target = count * Conversions / (Resets + 1) + pick(Resetting, 40);
            do
                @(conversion_start);
            while (started != target);
            repeat (pick(Resetting, 15))
                @(posedge clk);
            #(300 + pick(Resetting, Period - 600));
            reset_pulse();
        end
    end

endmodule

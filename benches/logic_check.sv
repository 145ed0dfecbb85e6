`timescale 1ps / 1ps

// Self-checking testbench of the controller inside the real-number model, run noiseless, with TRACK low and then high.
module logic_check;

    localparam int Conversions = 3000;
    localparam int Resets = 8;
    localparam int HalfPeriod = 6250;
    localparam int Period = 2 * HalfPeriod;
    localparam real Beside = 1.0e-6;
    localparam real Span = 1.6;
    localparam int Reported = 20;

    // tracking run
    localparam int SearchEnd = 7;
    localparam int Settle = 64;
    localparam int Hold = 2000;
    localparam int Quiet = 24;
    localparam int StepMin = 7;
    localparam int StepMax = 9;
    localparam int CodeLow = -32;
    localparam int CodeHigh = 31;
    localparam real TrackCommonMode = 0.6;
    localparam real TrackSupply = 1.8;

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

    // tracking run bookkeeping
    bit         track_run = 1'b0;
    int         since_reset = 0;
    bit         track_taken = 1'b0;
    bit         searching = 1'b0;
    int         code_in_force = 0;
    int         loaded_index = 0;
    int         first_valid = -1;
    logic [5:0] last_trim_out = '0;
    bit         last_rst_n = 1'b0;
    bit         probe_known = 1'b0;
    bit         last_probe_up = 1'b0;
    real        zero_code = 0.0;
    int         best = 0;

    int low_checked = 0;
    int low_mismatches = 0;
    int low_missing = 0;
    int low_extra = 0;
    int low_unknown = 0;
    int track_conversions = 0;
    int code_errors = 0;
    int probe_errors = 0;
    int loop_errors = 0;

    event conversion_start;
    event track_begin;
    event loaded;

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
        since_reset++;
        in_flight = 1'b1;

        // acquisition runs from a reset with TRACK high until TRACK is taken low or the searched code loads
        track_taken = track;
        if (since_reset == 1)
            searching = track;
        else if (!track || since_reset == SearchEnd + 1)
            searching = 1'b0;
        if (track_run) begin
            start_track_conversion();
            return;
        end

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

    // Tracking run input, at a fixed common mode and supply so that the comparator's zero stays put
    // The code in force comes from the loop, so the reference code waits for the cycle-2 load.
    task automatic start_track_conversion();
        real difference = uniform(-1.15, 1.15);
        kind = "tracking";
        track_conversions++;
        trim_in_force = int'($signed(trim));
        supply = TrackSupply;
        input_p = TrackCommonMode + 0.5 * difference;
        input_n = TrackCommonMode - 0.5 * difference;
        vinp = input_p;
        vinn = input_n;
        vdd = supply;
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
            since_reset = 0;
            searching = 1'b0;
            first_valid = -1;
            probe_known = 1'b0;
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
        if (!track_run)
            trim = draw(Trims);
    end

    function automatic bit known(input logic [63:0] value, input int width);
        for (int index = 0; index < width; index++)
            if (value[index] !== 1'b0 && value[index] !== 1'b1)
                return 1'b0;
        return 1'b1;
    endfunction

    function automatic int signed_code(input logic [5:0] drive);
        return int'($signed(drive ^ 6'b100000));
    endfunction

    always @(posedge dvalid) begin
        pulses++;
        if (first_valid < 0)
            first_valid = since_reset - 1;
    end

    // TRIM_OUT, the trim drivers and the probes
    // TRIM_OUT is the code register, so it moves only at the cycle-2 load and the drivers carry it outside the probe.
    task automatic check_code();
        int code = int'($signed(trim_out));
        int driven = signed_code(dut.trim_p);
        int up;
        int down;

        if (rst_n && last_rst_n && trim_out !== last_trim_out && cycle != 2) begin
            code_errors++;
            fail($sformatf("TRIM_OUT moved from %0d to %0d outside the cycle-2 load", $signed(last_trim_out), code));
        end
        last_trim_out = trim_out;
        last_rst_n = rst_n;
        if (!rst_n || !in_flight)
            return;

        if (cycle >= 2 && !track_taken && code != trim_in_force) begin
            code_errors++;
            fail($sformatf("TRIM_OUT %0d with TRACK low, TRIM %0d", code, trim_in_force));
        end
        if (dut.trim_n !== ~dut.trim_p) begin
            code_errors++;
            fail($sformatf("trim_n %b is not the complement of trim_p %b", dut.trim_n, dut.trim_p));
        end

        if (cycle < 14 || !track_taken) begin
            if (driven != code) begin
                code_errors++;
                fail($sformatf("trim drivers at %0d, code in force %0d", driven, code));
            end
        end else if (!searching) begin
            up = code == CodeHigh ? code : code + 1;
            down = code == CodeLow ? code : code - 1;
            if (driven != up && driven != down) begin
                probe_errors++;
                fail($sformatf("probe %0d around code %0d", driven, code));
            end else if (cycle == 14) begin
                if (probe_known && (driven == up) == last_probe_up) begin
                    probe_errors++;
                    fail($sformatf("probe %0d on the same side as the last one", driven));
                end
                last_probe_up = driven == up;
                probe_known = 1'b1;
            end
        end
        if (cycle == 14 && (!track_taken || searching))
            probe_known = 1'b0;

        if (track_run && cycle == 2) begin
            code_in_force = code;
            expected = dut.ideal_code(input_p, input_n, code, supply);
            loaded_index = since_reset - 1;
            -> loaded;
        end
    endtask

    // Checks half a cycle after the registers move
    always @(negedge clk) begin
        if (checking) begin
            if (!known({dvalid, dout}, 11)
                || !known({dut.sample, dut.cmp_clk, dut.cmp, dut.dac_p, dut.dac_n, dut.trim_p, dut.trim_n,
                           dut.plate_short, trim_out}, 40)) begin
                unknown++;
                fail($sformatf("unknown output, dvalid %b dout %b", dvalid, dout));
            end else if (rst_n && cycle == 15 && in_flight && finished_since_reset >= 2 && !searching) begin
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
            check_code();
        end

        if (!track_run && rst_n && cycle == 15 && started == Conversions) begin
            report_low_run();
            track_run = 1'b1;
            -> track_begin;
        end
    end

    task automatic report_low_run();
        int trim_codes = 0;
        foreach (trims_seen[index])
            trim_codes += trims_seen[index];

        $display("logic_check: %0d conversions, %0d codes checked, %0d lost to reset, %0d without DVALID after reset",
                 started, checked, lost, unreported);
        $display("inputs: %0d random, %0d zero, %0d full-scale end, %0d beyond full scale, %0d beside a threshold",
                 random_inputs, zero_inputs, end_inputs, beyond_inputs, threshold_inputs);
        $display("thresholds with a code on either side: %0d of %0d; codes 0 and 1023 checked: %0d and %0d",
                 straddled, threshold_inputs, bottom_codes, top_codes);
        $display("trim codes in force: %0d of 64; resets: %0d", trim_codes, Resets + 1);
        $display("mismatched %0d, missing %0d, extra %0d, unknown %0d, unsaturated reference %0d",
                 mismatches, missing, extra, unknown, unsaturated);
        low_checked = checked;
        low_mismatches = mismatches;
        low_missing = missing;
        low_extra = extra;
        low_unknown = unknown;
    endtask

    task automatic finish_run();
        if (pulses != expected_pulses)
            fail($sformatf("%0d DVALID pulses for %0d conversions due", pulses, expected_pulses));

        $display("tracking run: %0d conversions, %0d codes checked", track_conversions, checked - low_checked);
        $display("tracking run: mismatched %0d, missing %0d, extra %0d, unknown %0d",
                 mismatches - low_mismatches, missing - low_missing, extra - low_extra, unknown - low_unknown);
        $display("TRIM_OUT and drivers %0d, probes %0d, loop %0d", code_errors, probe_errors, loop_errors);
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


    // Tracking run scenarios

    function automatic int distance(input int a, input int b);
        return a > b ? a - b : b - a;
    endfunction

    function automatic bit reachable();
        return best >= CodeLow && best <= CodeHigh;
    endfunction

    function automatic int rail();
        return best > CodeHigh ? CodeHigh : CodeLow;
    endfunction

    task automatic loop_fail(input string message);
        loop_errors++;
        fail(message);
    endtask

    // Moves every offset point alike, so that the trip point at TRIM 0 and the tracking bias is mv
    // The trip point rises by one trim_step a code, so the comparator's zero lies at -mv / trim_step.
    task automatic set_offset(input real mv);
        real shift = 1.0e-3 * mv - dut.trip_point(TrackCommonMode, 0, TrackSupply);
        for (int i = 0; i < dut.points; i++)
            dut.offset_v[i] = dut.offset_v[i] + shift;
        zero_code = 0.0 - 1.0e-3 * mv / dut.trim_step;
        best = int'(zero_code);
    endtask

    // Offset change at the negedge of cycle 0, before the conversion's first decision and after the last one's
    task automatic shift_offset(input real mv, output int index);
        @(conversion_start);
        @(negedge clk);
        set_offset(mv);
        index = since_reset - 1;
    endtask

    // TRACK is set only as reset is released, half a cycle before the first edge, the latest it can be for a search
    task automatic restart(input bit track_high, input int trim_code, input real mv);
        @(negedge clk);
        rst_n = 1'b0;
        trim = trim_code[5:0];
        set_offset(mv);
        repeat (3)
            @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;
        track = track_high;
    endtask

    // Index since reset and code in force of the next conversion, at its cycle-2 load
    task automatic next_code(output int index, output int code);
        @(loaded);
        index = loaded_index;
        code = code_in_force;
    endtask

    // Reset with TRACK high: acquisition, then the loop around the searched code or at the rail
    task automatic acquire(input real mv, input int trim_code, input int length);
        int index;
        int code;
        int searched = 0;
        int lock = -1;

        restart(1'b1, trim_code, mv);
        do begin
            next_code(index, code);
            if (index == SearchEnd)
                searched = code;
            if (index >= SearchEnd) begin
                if (reachable() ? distance(code, best) <= 1 : code == rail()) begin
                    if (lock < 0)
                        lock = index;
                end else if (lock >= 0 || !reachable()) begin
                    loop_fail($sformatf("code %0d at offset %.1f mV, best %0d", code, mv, best));
                    lock = -1;
                end
            end
        end while (index < SearchEnd + length);

        if (lock < 0)
            loop_fail($sformatf("no lock at offset %.1f mV", mv));
        if (first_valid != SearchEnd)
            loop_fail($sformatf("first DVALID at conversion %0d after a reset with TRACK high", first_valid));
        if (reachable())
            $display("track offset %+.1f mV: zero at code %+.2f, best %0d, search %0d, final %0d, lock %0d conversions after the search, first DVALID at conversion %0d",
                     mv, zero_code, best, searched, code, lock < 0 ? -1 : lock - SearchEnd, first_valid);
        else
            $display("track offset %+.1f mV: zero at code %+.2f beyond the range, search %0d, held at %0d for %0d conversions, first DVALID at conversion %0d",
                     mv, zero_code, searched, code, lock < 0 ? 0 : index - lock, first_valid);
    endtask

    // Loop walking toward the zero from the conversion since, which first saw TRACK or the new offset
    // With pause_after steps taken, TRACK is low for three conversions six conversions after the last step, when three
    // votes are counted, so the next step must again take a full four votes.
    task automatic follow(input string label, input int since, input int start_code, input int pause_after);
        int index;
        int code;
        int last = start_code;
        int last_move = since;
        int steps = 0;
        int shortest = 1 << 20;
        int longest = 0;
        int limit = since + StepMax * (distance(start_code, best) + 1) + Quiet;
        int pause_end = -1;

        forever begin
            next_code(index, code);
            if (code != last) begin
                if (code - last != (zero_code > last ? 1 : -1))
                    loop_fail($sformatf("%s: code %0d to %0d with the zero at %.2f", label, last, code, zero_code));
                if (index - last_move < StepMin || index - last_move > StepMax)
                    loop_fail($sformatf("%s: step to %0d after %0d conversions", label, code, index - last_move));
                shortest = index - last_move < shortest ? index - last_move : shortest;
                longest = index - last_move > longest ? index - last_move : longest;
                steps++;
                last = code;
                last_move = index;
            end

            if (steps == pause_after && pause_end < 0 && index == last_move + 6) begin
                trim = code[5:0];
                track = 1'b0;
                pause_end = index + 3;
            end else if (index == pause_end) begin
                track = 1'b1;
                last_move = index + 1;
            end

            if (index - last_move >= Quiet && distance(code, best) <= 1)
                break;
            if (index >= limit) begin
                loop_fail($sformatf("%s: code %0d after %0d conversions, best %0d", label, code, index - since, best));
                break;
            end
        end
        $display("track %s: from %0d to %0d (zero at %+.2f, best %0d) in %0d steps, %0d to %0d conversions a step",
                 label, start_code, code, zero_code, best, steps, steps ? shortest : 0, longest);
    endtask

    // Reset with TRACK low and TRIM off the zero, TRACK raised after conversion 1
    task automatic raise_after_reset(input string label, input real mv, input int offset_codes, input int pause_after);
        int index;
        int code;
        set_offset(mv);
        restart(1'b0, best + offset_codes, mv);
        do
            next_code(index, code);
        while (index < 1);
        track = 1'b1;
        follow(label, index + 1, code, pause_after);
    endtask

    initial begin
        int index;
        int code;
        int since;

        @(track_begin);

        // acquisition and lock at each offset
        acquire(-20.0, 0, Settle);
        acquire(0.0, 0, Settle);
        acquire(+20.0, 0, Settle);

        // beyond each end of the range, then a drift back inside it
        acquire(+40.0, 0, Hold);
        shift_offset(+35.0, since);
        follow("leaving -32 at +35 mV", since, CodeLow, -1);
        acquire(-40.0, 0, Hold);
        shift_offset(-34.0, since);
        follow("leaving +31 at -34 mV", since, CodeHigh, -1);

        // TRACK raised with TRIM eight codes off, a pause in TRACK mid-walk, then an offset step while tracking
        raise_after_reset("raised at best+8, +20 mV", +20.0, 8, 2);
        shift_offset(-5.0, since);
        follow("offset step +20 to -5 mV", since, code_in_force, -1);
        raise_after_reset("raised at best-8, -20 mV", -20.0, -8, -1);

        // TRACK falling during acquisition: TRIM loads at conversion 3, DVALID resumes there and the search is dropped
        restart(1'b1, 12, -20.0);
        do begin
            next_code(index, code);
            if (index == 2)
                track = 1'b0;
            if (index >= 3 && code != 12)
                loop_fail($sformatf("code %0d at conversion %0d after TRACK fell during acquisition", code, index));
        end while (index < 12);
        if (first_valid != 3)
            loop_fail($sformatf("first DVALID at conversion %0d with TRACK taken low at conversion 3", first_valid));
        $display("track fall at conversion 3 of acquisition: code %0d (TRIM 12, the search would give %0d), first DVALID at conversion %0d",
                 code, int'($floor(zero_code)), first_valid);
        track = 1'b1;
        follow("raised later at TRIM 12, -20 mV", index + 1, code, -1);

        finish_run();
    end

endmodule

`timescale 1ns / 1ps

// Self-checking testbench of cinsar_logic with a behavioural comparator and DAC.
module tb_cinsar_logic;

    localparam real ClockPeriod = 12.5;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       cmp = 1'b0;
    logic [5:0] trim = 6'd0;
    logic       track = 1'b0;
    logic       sample;
    logic       cmp_clk;
    logic       plate_short;
    logic [8:0] dac_p;
    logic [8:0] dac_n;
    logic [5:0] trim_p;
    logic [5:0] trim_n;
    logic [5:0] trim_out;
    logic [9:0] dout;
    logic       dvalid;

    cinsar_logic dut (.*);

    // Icarus returns 1 from $isunknown on any concatenation, so the outputs are gathered in one vector first.
    logic [49:0] every_output;
    assign every_output = {sample, cmp_clk, plate_short, dac_p, dac_n, trim_p, trim_n, trim_out, dout, dvalid};

    always #(ClockPeriod / 2) clk = ~clk;

    // Converted input, as a code, and bookkeeping
    int unsigned code = 0;
    int unsigned edges = 0;
    int unsigned errors = 0;
    int unsigned checked_codes = 0;
    int unsigned compare_pulses = 0;
    logic [5:0] trim_at_edge[$];
    logic [5:0] last_trim_p;
    logic [9:0] last_dout;

    task automatic fail(input string message);
        errors++;
        $display("FAIL t=%0.3f ns edge %0d: %s", $realtime, edges, message);
    endtask

    // Behavioural comparator
    // The input sits in the middle of its code bin, and each switched capacitor of weight 2^j moves the
    // differential top-plate voltage by 2^j LSB, so twice the difference stays an odd integer.
    function automatic logic decide(input int unsigned input_code, input logic [8:0] p, input logic [8:0] n);
        int difference;
        difference = 2 * int'(input_code) - 1023 - 2 * int'(p) + 2 * int'(n);
        return difference > 0;
    endfunction

    // The plates are shorted in cycle 15, where the decision follows the comparator's own offset.
    int unsigned shorted_seed = 3;

    always @(posedge cmp_clk)
        if (plate_short)
            cmp <= #0.5 $urandom(shorted_seed) % 2;
        else
            cmp <= #0.5 decide(code, dac_p, dac_n);

    // Edge count since reset release and trim history
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            edges <= 0;
            trim_at_edge.delete();
        end else begin
            edges <= edges + 1;
            trim_at_edge.push_back(trim);
        end
    end

    function automatic int phase();
        return edges == 0 ? 15 : (edges - 1) % 16;
    endfunction

    // Checks at the falling edge, half a cycle after every register has moved
    always @(negedge clk) begin
        if (rst_n) begin
            if ($isunknown(every_output))
                fail($sformatf("unknown value on an output: %b", every_output));

            if (sample !== (edges != 0 && phase() < 4))
                fail($sformatf("sample = %b in cycle %0d", sample, phase()));

            if (dvalid !== (edges >= 32 && edges % 16 == 0))
                fail($sformatf("dvalid = %b in cycle %0d of conversion %0d", dvalid, phase(), (edges + 15) / 16));

            if ((dac_p & dac_n) != 0)
                fail($sformatf("dac_p %b and dac_n %b both set", dac_p, dac_n));

            if (phase() < 4 && (dac_p != 0 || dac_n != 0))
                fail($sformatf("DAC switched while sampling (p %b, n %b)", dac_p, dac_n));

            if (plate_short !== (edges != 0 && phase() >= 14))
                fail($sformatf("plate_short = %b in cycle %0d", plate_short, phase()));

            if (edges != 0 && phase() == 13) begin
                if (dac_p !== code[9:1] || dac_n !== ~code[9:1])
                    fail($sformatf("DAC pattern p %b n %b after code %0d", dac_p, dac_n, code));
            end

            if (phase() >= 14 && (dac_p != 0 || dac_n != 0))
                fail($sformatf("DAC not back in reset with the plates shorted (p %b, n %b)", dac_p, dac_n));

            if (trim_out !== (trim_p ^ 6'b100000))
                fail($sformatf("trim_out %b with trim_p %b and TRACK low", trim_out, trim_p));

            if (trim_n !== ~trim_p)
                fail($sformatf("trim_n %b is not the complement of trim_p %b", trim_n, trim_p));

            if (phase() != 2 && trim_p !== last_trim_p)
                fail($sformatf("trim_p moved from %b to %b in cycle %0d", last_trim_p, trim_p, phase()));

            if (edges >= 3 && phase() == 2 && trim_p !== (trim_at_edge[edges - 3] ^ 6'b100000))
                fail($sformatf("trim_p %b loaded, expected %b", trim_p, trim_at_edge[edges - 3] ^ 6'b100000));

            if (phase() != 15 && dout !== last_dout)
                fail($sformatf("dout moved in cycle %0d", phase()));

            if (dvalid === 1'b1) begin
                checked_codes++;
                if (dout !== code[9:0])
                    fail($sformatf("dout %0d for input code %0d", dout, code));
            end
        end
        last_trim_p = trim_p;
        last_dout = dout;
    end

    // Comparator clock: high only in the low half of cycles 4 to 13 and 15
    always @(posedge cmp_clk) begin
        compare_pulses++;
        if (clk !== 1'b0 || phase() < 4 || phase() == 14)
            fail($sformatf("cmp_clk rose in cycle %0d with clk = %b", phase(), clk));
    end

    always @(posedge clk) begin
        #0.1;
        if (cmp_clk !== 1'b0)
            fail("cmp_clk high in the first half of a cycle");
        if (rst_n && edges > 1 && phase() == 0) begin
            if (compare_pulses != 11)
                fail($sformatf("%0d comparator pulses in one conversion", compare_pulses));
            compare_pulses = 0;
        end
    end

    // Stimulus helpers, all changes on the falling edge
    task automatic wait_cycle(input int wanted);
        do @(negedge clk); while (phase() != wanted);
    endtask

    task automatic convert(input int unsigned value);
        wait_cycle(1);
        code = value;
        wait_cycle(0);
    endtask

    int unsigned codes[] = '{0, 1, 511, 512, 1023, 2, 341, 682, 768, 1022, 255, 513};

    initial begin
        // Reset with no clock edge
        #1 rst_n = 1'b0;
        #1;
        if ($isunknown(every_output))
            fail($sformatf("unknown value on an output during reset: %b", every_output));
        if ({sample, cmp_clk, plate_short, dac_p, dac_n, dout, dvalid} !== '0 || trim_p !== 6'd32 || trim_n !== 6'd31)
            fail("reset values");
        last_trim_p = trim_p;
        last_dout = dout;
        @(negedge clk) #1 rst_n = 1'b1;

        // Conversions, the first one discarded
        code = 700;
        wait_cycle(2);
        foreach (codes[i])
            convert(codes[i]);
        wait_cycle(1);
        if (checked_codes != codes.size())
            fail($sformatf("%0d codes checked, %0d expected", checked_codes, codes.size()));

        // Trim changes at awkward points of a conversion
        code = 300;
        wait_cycle(7);
        trim = 6'b100000;
        wait_cycle(15);
        trim = 6'b111111;
        wait_cycle(0);
        wait_cycle(2);
        trim = 6'b011111;
        wait_cycle(10);
        trim = 6'b000000;
        wait_cycle(13);
        trim = 6'b011111;
        repeat (3) wait_cycle(0);
        if (trim_p !== 6'b111111 || trim_n !== 6'b000000)
            fail($sformatf("trim 31 gives trim_p %b trim_n %b", trim_p, trim_n));
        trim = 6'b100000;
        repeat (2) wait_cycle(0);
        if (trim_p !== 6'b000000 || trim_n !== 6'b111111)
            fail($sformatf("trim -32 gives trim_p %b trim_n %b", trim_p, trim_n));

        // Reset in the middle of a conversion
        wait_cycle(8);
        #1 rst_n = 1'b0;
        #1;
        if ({sample, cmp_clk, plate_short, dac_p, dac_n, dout, dvalid} !== '0 || trim_p !== 6'd32)
            fail("values after a reset in mid-conversion");
        checked_codes = 0;
        compare_pulses = 0;
        @(negedge clk) #1 rst_n = 1'b1;
        code = 900;
        repeat (3) wait_cycle(0);
        if (checked_codes != 1)
            fail($sformatf("%0d codes after the second reset, one expected", checked_codes));

        if (errors != 0)
            $fatal(1, "tb_cinsar_logic: %0d failures", errors);
        $display("tb_cinsar_logic: PASS");
        $finish;
    end

    initial begin
        #20us;
        $fatal(1, "tb_cinsar_logic: time-out");
    end

endmodule

`timescale 1ps / 1ps

// Model testbench: one differential input per conversion from a file, one code printed per DVALID.
module model_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [5:0] trim = '0;
    logic       track = 1'b0;
    logic [5:0] trim_out;
    real        vinp;
    real        vinn;
    real        vdd;
    logic [9:0] dout;
    logic       dvalid;

    cinsar_model dut (.*);

    always #6250 clk = ~clk;

    // inputs
    real input_p [$];
    real input_n [$];
    integer count;
    integer file;
    string path;

    initial begin
        real p;
        real n;
        if (!$value$plusargs("inputs=%s", path) || !$value$plusargs("count=%d", count) || !$value$plusargs("vdd=%f", vdd))
            $fatal(1, "need +inputs, +count and +vdd");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "can't read %s", path);
        while ($fscanf(file, "%f %f", p, n) == 2) begin
            input_p.push_back(p);
            input_n.push_back(n);
        end
        $fclose(file);
        if (input_p.size() != count)
            $fatal(1, "read %0d inputs, expected %0d", input_p.size(), count);
        vinp = input_p[0];
        vinn = input_n[0];

        // reset over two clock edges
        #30000 rst_n = 1'b1;
    end

    // square ripple on the supply around +vdd, in the phase that the ripple bench gives it at the first
    // conversion; the comparator reads vdd at each of its clock edges
    real ripple_v;
    real ripple_hz;
    real ripple_edge_ps;
    real ripple_lead_ps;
    real ripple_start_ps;
    real vdd_mean;

    function automatic real rippled(input real t_ps);
        real period_ps = 1.0e12 / ripple_hz;
        real phase_ps = t_ps - period_ps * $floor(t_ps / period_ps);
        real low = vdd_mean - ripple_v / 2;
        if (t_ps < 0.0)
            return low;
        if (phase_ps < ripple_edge_ps)
            return low + ripple_v * phase_ps / ripple_edge_ps;
        if (phase_ps < period_ps / 2)
            return low + ripple_v;
        if (phase_ps < period_ps / 2 + ripple_edge_ps)
            return low + ripple_v * (1.0 - (phase_ps - period_ps / 2) / ripple_edge_ps);
        return low;
    endfunction

    initial begin
        if ($value$plusargs("ripple_v=%f", ripple_v)) begin
            if (!$value$plusargs("ripple_hz=%f", ripple_hz) || !$value$plusargs("ripple_edge_ps=%f", ripple_edge_ps)
                || !$value$plusargs("ripple_lead_ps=%f", ripple_lead_ps))
                $fatal(1, "a ripple needs +ripple_hz, +ripple_edge_ps and +ripple_lead_ps");
            void'($value$plusargs("vdd=%f", vdd_mean));
            vdd = rippled(-1.0);
            @(posedge dut.sample);
            ripple_start_ps = $realtime - ripple_lead_ps;
            forever begin
                vdd = rippled($realtime - ripple_start_ps);
                #100;
            end
        end
    end

    // +track holds TRACK high from reset, so the offset search takes conversions 1 to 6 and DVALID first
    // rises in conversion 7; every conversion before the first DVALID converts the first input.
    integer first_valid = 1;

    integer trim_code;

    initial begin
        if ($value$plusargs("trim=%d", trim_code))
            trim = trim_code[5:0];
        if ($test$plusargs("track")) begin
            track = 1'b1;
            first_valid = 7;
        end
    end

    integer conversion = -1;
    integer printed = 0;

    always @(posedge dut.sample) begin
        conversion = conversion + 1;
        if (conversion >= first_valid && conversion < first_valid + count) begin
            vinp = input_p[conversion - first_valid];
            vinn = input_n[conversion - first_valid];
        end
    end

    always @(posedge dvalid) begin
        $display("code %0d %0d", conversion - first_valid, dout);
        printed = printed + 1;
        if (printed == count)
            $finish;
    end

    // code in force, at every change
    always @(trim_out)
        $display("trim_out %0d %0d", conversion, $signed(trim_out));

endmodule

`timescale 1ps / 1ps

// Model testbench: one differential input per conversion from a file, one code printed per DVALID.
module model_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [5:0] trim = '0;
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

    // The first conversion after reset gives no DVALID, so it converts the first input once more.
    integer conversion = -1;
    integer printed = 0;

    always @(posedge dut.sample) begin
        conversion = conversion + 1;
        if (conversion >= 1 && conversion <= count) begin
            vinp = input_p[conversion - 1];
            vinn = input_n[conversion - 1];
        end
    end

    always @(posedge dvalid) begin
        $display("code %0d %0d", conversion - 1, dout);
        printed = printed + 1;
        if (printed == count)
            $finish;
    end

endmodule

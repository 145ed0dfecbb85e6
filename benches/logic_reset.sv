`timescale 1ps / 1ps

// Reset test of cinsar_logic: every output bit must be known from the first check inside reset onwards, with TRACK
// low and then high.
module logic_reset;
    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       cmp = 1'b0;
    logic [5:0] trim = 6'd0;
    logic       track = 1'b0;
    logic       sample, cmp_clk, plate_short, dvalid;
    logic [8:0] dac_p, dac_n;
    logic [5:0] trim_p, trim_n, trim_out;
    logic [9:0] dout;
    logic [49:0] outputs;
    integer     worst = 0;
    integer     unknown;
    integer     bit_index;
    integer     seed = 7;
    bit         strobed = 1'b0;

    localparam int SearchConversions = 10;

    cinsar_logic dut (
        .clk(clk), .rst_n(rst_n), .cmp(cmp), .trim(trim), .track(track), .sample(sample), .cmp_clk(cmp_clk),
        .plate_short(plate_short), .dac_p(dac_p), .dac_n(dac_n), .trim_p(trim_p), .trim_n(trim_n),
        .trim_out(trim_out), .dout(dout), .dvalid(dvalid)
    );

    always #6250 clk = ~clk;

    always @(posedge cmp_clk)
        if (track && rst_n)
            strobed = 1'b1;

    // count bit by bit, since $isunknown on a concatenation misreads in Icarus
    task automatic check;
        outputs = {sample, cmp_clk, plate_short, dac_p, dac_n, trim_p, trim_n, trim_out, dout, dvalid};
        unknown = 0;
        for (bit_index = 0; bit_index < 50; bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
                unknown++;
        if (unknown > worst)
            worst = unknown;
    endtask

    initial begin
        #1000 rst_n = 1'b0;
        #1000 check();
        repeat (2) @(posedge clk);
        #1000 check();
        rst_n = 1'b1;
        repeat (64) begin
            @(negedge clk);
            cmp = $urandom(seed) & 1;
            check();
        end

        // TRACK high through reset and the search, cmp unknown until the comparator's first strobe
        // cmp takes a value 2.3 ns after each strobe edge from then on, as the comparator's latch does.
        @(negedge clk);
        rst_n = 1'b0;
        cmp = 1'bx;
        #1000 track = 1'b1;
        check();
        repeat (2) @(posedge clk);
        #1000 check();
        rst_n = 1'b1;
        repeat (16 * SearchConversions) begin
            @(negedge clk);
            check();
            #2300;
            if (strobed)
                cmp = $urandom(seed) & 1;
            check();
        end
        $display("unknown_outputs = %0d", worst);
        $finish;
    end
endmodule

`timescale 1ns / 1ps

// cinsar_logic converting a shorted input continuously, driven line by line from stdin as a tester would.
module tb_trim_tester;

    localparam real ClockPeriod = 12.5;
    localparam int Stdin = 32'h8000_0000;
    localparam int DvalidWait = 40;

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

    always #(ClockPeriod / 2) clk = ~clk;

    // Comparator offset and trim step
    real offset_mv = 0.0;
    real step_mv = 1.0;

    // Test knobs: one read comes back with an unknown MSB, or the testbench dies at a read
    int garble_read = 0;
    int die_read = 0;

    // Behavioural comparator at a shorted input
    // The MSB is the only decision made with no DAC capacitor switched. It compares the trip point at the
    // trim code the comparator sees with zero, so a 1 means the code is too low. The later decisions only
    // alternate, because nothing reads them.
    function automatic real trip_mv(input logic [5:0] code);
        return offset_mv + step_mv * (real'(int'(code)) - 31.5);
    endfunction

    logic later = 1'b0;

    always @(posedge cmp_clk) begin
        if ((dac_p | dac_n) == 9'd0) begin
            if ($isunknown(trim_p))
                cmp <= #0.5 1'bx;
            else
                cmp <= #0.5 trip_mv(trim_p) < 0.0;
        end else begin
            later = ~later;
            cmp <= #0.5 later;
        end
    end

    // Command loop
    string line;
    byte   command;
    int    code;
    int    target;
    int    reads = 0;
    int    count;
    int    waited;

    initial begin
        void'($value$plusargs("offset_mv=%f", offset_mv));
        void'($value$plusargs("step_mv=%f", step_mv));
        void'($value$plusargs("garble_read=%d", garble_read));
        void'($value$plusargs("die_read=%d", die_read));

        #1 rst_n = 1'b0;
        @(negedge clk) rst_n = 1'b1;

        forever begin
            line = "";
            if ($fgets(line, Stdin) == 0) begin
                $display("E end of input");
                $fflush();
                $finish;
            end
            if (line.len() > 0 && line[line.len() - 1] == "\n")
                line = line.substr(0, line.len() - 2);
            command = line.len() > 0 ? line[0] : 8'd0;

            case (command)
                "T": begin
                    // TRIM pins change half a cycle after an edge, once the counter reaches the cycle asked for
                    count = $sscanf(line, "T %d %d", code, target);
                    if (count != 2 || code < -32 || code > 31 || target < 0 || target > 15) begin
                        $display("E bad write '%s'", line);
                    end else begin
                        while (dut.cycle !== target[3:0])
                            @(negedge clk);
                        trim = code[5:0];
                        $display("W %0d %0.3f", dut.cycle, $realtime);
                    end
                end

                "R": begin
                    reads++;
                    if (reads == die_read)
                        $fatal(1, "tb_trim_tester: stopped at read %0d", reads);
                    waited = 0;
                    do begin
                        @(negedge clk);
                        waited++;
                    end while (dvalid !== 1'b1 && waited < DvalidWait);
                    if (dvalid !== 1'b1)
                        $display("E no DVALID in %0d cycles", DvalidWait);
                    else if (reads == garble_read)
                        $display("D x%b", dout[8:0]);
                    else
                        $display("D %b", dout);
                end

                "Q": begin
                    $display("Q %0.3f", $realtime);
                    $fflush();
                    $finish;
                end

                default:
                    $display("E unknown command '%s'", line);
            endcase
            $fflush();
        end
    end

endmodule

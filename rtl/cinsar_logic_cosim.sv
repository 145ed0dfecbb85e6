`timescale 1ps / 1ps

// Flat-vector shell of cinsar_logic for d_cosim, with every vector listed MSB first as the XSPICE instance lists it.
module cinsar_logic_cosim (
    input  logic [8:0]  pins_in,
    output logic [42:0] pins_out
);

    logic       clk;
    logic       rst_n;
    logic       cmp;
    logic [5:0] trim;
    logic       sample;
    logic       cmp_clk;
    logic [8:0] dac_p;
    logic [8:0] dac_n;
    logic [5:0] trim_p;
    logic [5:0] trim_n;
    logic [9:0] dout;
    logic       dvalid;

    assign {clk, rst_n, cmp, trim} = pins_in;
    assign pins_out = {sample, cmp_clk, dac_p, dac_n, trim_p, trim_n, dout, dvalid};

    cinsar_logic logic_core (
        .clk    (clk),
        .rst_n  (rst_n),
        .cmp    (cmp),
        .trim   (trim),
        .sample (sample),
        .cmp_clk(cmp_clk),
        .dac_p  (dac_p),
        .dac_n  (dac_n),
        .trim_p (trim_p),
        .trim_n (trim_n),
        .dout   (dout),
        .dvalid (dvalid)
    );

endmodule

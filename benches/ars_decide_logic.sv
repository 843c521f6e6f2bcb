// Logic of the decide and offset benches (bench only, not part of the macro): the product's
// ars_cal and a PRBS7 (x^7 + x^6 + 1) data bit that advances at each clock rise once the
// search is done. One module, so that ngspice's d_cosim runs one Icarus image.
`timescale 1ns/1ps
module ars_decide_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       dec,
    output logic       cal,
    output logic [5:0] trim,
    output logic       done,
    output logic       dbit
);
    logic [6:0] lfsr;

    ars_cal u_cal (.clk(clk), .rst_n(rst_n), .start(start), .dec(dec),
                   .cal(cal), .trim(trim), .done(done));

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)    lfsr <= 7'h5a;                      // fixed seed
        else if (done) lfsr <= {lfsr[5:0], lfsr[6] ^ lfsr[5]};

    assign dbit = lfsr[0];
endmodule

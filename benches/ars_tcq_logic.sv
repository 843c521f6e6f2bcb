// Logic of the tcq bench (bench only, not part of the macro): the product's ars_cal, then one
// successive-approximation search of the comparator's threshold on the bench's input DAC
// (vin_code, 10 bits, 0 V at 512, +/-16 mV on the analog side), then the code is held and
// `after` rises: the analog side then drives the threshold +/-1 mV, the sign from `sgn`, which
// toggles every cycle. Each trial is held for two cycles and only the second decision is read,
// so the part of the previous input left on the plates (ISI) is of the same value and cannot
// flip a trial. Schedule in cycles from reset release: calibration starts at 2 (15 cycles), the
// search at 19 (2 guard cycles, then bits 9..0, two cycles each), `after` from 41.
`timescale 1ns/1ps
module ars_tcq_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       dec,
    output logic       cal,
    output logic [5:0] trim,
    output logic       done,
    output logic       after,
    output logic       sgn,
    output logic [9:0] vin_code
);
    logic [7:0] cyc;
    logic [4:0] step;       // cycles into the search
    logic [3:0] bit_i;

    ars_cal u_cal (.clk(clk), .rst_n(rst_n), .start(cyc >= 8'd2 && cyc < 8'd5), .dec(dec),
                   .cal(cal), .trim(trim), .done(done));

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)             cyc <= 8'd0;
        else if (cyc != 8'd255) cyc <= cyc + 8'd1;

    assign step  = 5'(cyc - 8'd19);
    assign bit_i = 4'(4'd9 - 4'((step - 5'd2) >> 1));

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            vin_code <= 10'd512;
            after    <= 1'b0;
            sgn      <= 1'b0;
        end else begin
            sgn <= ~sgn;
            if (cyc >= 8'd19 && cyc < 8'd41) begin
                if (step < 5'd2) vin_code <= 10'd512;               // guard, trial of bit 9
                else if (step[0]) begin                             // second cycle of a trial
                    if (dec) vin_code[bit_i] <= 1'b0;
                    if (bit_i != 4'd0) vin_code[bit_i - 4'd1] <= 1'b1;
                end
            end
            if (cyc == 8'd40) after <= 1'b1;
        end
endmodule

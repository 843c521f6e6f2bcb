// Logic of the model bench's core run (bench only, not part of the macro). The comparator
// remembers its last decision (a 0 before makes the next 1 need about 0.3 mV or more at tt: the
// model bench's first run, doc/failures.md), so every decision here follows one of 0: each trial
// and each overdrive takes two cycles, a cycle with `rstin` high (the analog side drives -8 mV,
// a sure 0) and then the input under test. First a successive-approximation search of the
// threshold for a 0 -> 1 decision on the bench's input DAC (vin_code, 10 bits, 0 V at 512,
// +/-4 mV on the analog side; bits 9..2, 31 uV), then the code is held, `after` rises and the
// analog side drives the threshold + the overdrive of index odi (0.1, 0.3, 1, 3, 10 mV).
// Schedule in cycles from reset release: the search's pairs at 2..17 (the trial in the odd
// cycle, read at the next rise), the overdrives' pairs at 18..27 (overdrive odi in cycle 19 + 2 odi).
// The trim pins are held at 32 by the deck: the core is not calibrated here.
`timescale 1ns/1ps
module ars_model_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       dec,
    output logic       rstin,
    output logic       after,
    output logic [2:0] odi,
    output logic [9:0] vin_code
);
    logic [7:0] cyc;
    logic [7:0] nxt;        // the cycle that starts at this rise
    logic [4:0] s;          // its step into the search
    logic [3:0] b;          // bit read at this rise (steps 2, 4, .. 16 read bits 9 .. 2)

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)             cyc <= 8'd0;
        else if (cyc != 8'd255) cyc <= cyc + 8'd1;

    assign nxt = cyc + 8'd1;
    assign s   = 5'(nxt - 8'd2);
    assign b   = 4'(4'd10 - 4'(s >> 1));

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            vin_code <= 10'd512;
            rstin    <= 1'b1;
            after    <= 1'b0;
            odi      <= 3'd0;
        end else begin
            rstin <= !nxt[0] || nxt < 8'd2 || nxt > 8'd27;           // even cycles: the 0 before
            if (nxt >= 8'd2 && nxt <= 8'd18 && !s[0]) begin
                if (s == 5'd0) vin_code <= 10'd512;                 // trial of bit 9
                else begin                                          // read bit b, try bit b - 1
                    if (dec) vin_code[b] <= 1'b0;
                    if (b != 4'd2) vin_code[b - 4'd1] <= 1'b1;
                end
            end
            if (nxt >= 8'd19 && nxt[0]) begin
                after <= 1'b1;
                odi   <= 3'((nxt - 8'd19) >> 1);
            end
        end
endmodule

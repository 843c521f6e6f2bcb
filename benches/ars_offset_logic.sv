// Logic of the offset_trim bench (bench only, not part of the macro). It runs the product's
// ars_cal, then measures the comparator's input-referred offset by successive approximation on
// the bench's input DAC (vin_code, 10 bits, 0 V at 512): each trial bit is set at a clock rise,
// the comparator decides at the fall, the next rise reads dec and clears the bit when dec = 1
// (input above the offset). The final code is the largest input with dec = 0, so the offset is
// that input plus half a step. A pass is one guard cycle at 0 V and then `nbits` trials from
// bit 9 down; its result holds until the next pass. Fixed schedule, in cycles from reset release:
//   pass 0 at 19: mid CM, trimmed, 8 bits    pass 1 at 29: CM 0.6 V     pass 2 at 39: CM VDD
//   pass 3 at 49: trim forced to 32 (untrimmed), 8 bits
//   pass 4 at 59: trim 0, 6 bits             pass 5 at 67: trim 63, 6 bits (DAC range and step)
//   calibration starts at 2 and again at 75 (the bench leaves 2 mV on the line then); each
//   takes 15 cycles (ars_cal: two settling cycles, six trials of two cycles)
//   pass 6 at 92: mid CM, with the second trim; the schedule ends at 102.
// held = 1 (the analog side holds a code found at the other temperature end): no calibration,
// pass 0 at cycle 3 with the held code, then pass 3 (untrimmed) at 13; the schedule ends at 23.
// wide = 1 in passes 3..5: the analog side then scales the DAC to +/-64 mV, else +/-16 mV. It is
// registered with vin_code, so a pass's last code keeps its scale after the pass has ended.
`timescale 1ns/1ps
module ars_offset_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       dec,
    input  logic       held,
    output logic       cal,
    output logic [5:0] trim,
    output logic       done,
    output logic       wide,
    output logic [9:0] vin_code
);
    logic [7:0] cyc;
    logic       start;
    logic [5:0] trim_cal;
    logic [2:0] pass;
    logic [7:0] first;      // first cycle of the pass
    logic [3:0] nbits;
    logic [3:0] step;       // cycles into the pass
    logic       active;

    ars_cal u_cal (.clk(clk), .rst_n(rst_n), .start(start), .dec(dec),
                   .cal(cal), .trim(trim_cal), .done(done));

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)             cyc <= 8'd0;
        else if (cyc != 8'd255) cyc <= cyc + 8'd1;

    assign start = !held && ((cyc >= 8'd2 && cyc < 8'd5) || (cyc >= 8'd75 && cyc < 8'd78));

    always_comb begin
        pass = 3'd7; first = 8'd0; nbits = 4'd8;
        if (held) begin
            if      (cyc >= 8'd13)             begin pass = 3'd3; first = 8'd13; end
            else if (cyc >= 8'd3)              begin pass = 3'd0; first = 8'd3; end
        end
        else if (cyc >= 8'd92)                 begin pass = 3'd6; first = 8'd92; end
        else if (cyc >= 8'd75)                 begin pass = 3'd7; end
        else if (cyc >= 8'd67)                 begin pass = 3'd5; first = 8'd67; nbits = 4'd6; end
        else if (cyc >= 8'd59)                 begin pass = 3'd4; first = 8'd59; nbits = 4'd6; end
        else if (cyc >= 8'd49)                 begin pass = 3'd3; first = 8'd49; end
        else if (cyc >= 8'd39)                 begin pass = 3'd2; first = 8'd39; end
        else if (cyc >= 8'd29)                 begin pass = 3'd1; first = 8'd29; end
        else if (cyc >= 8'd19)                 begin pass = 3'd0; first = 8'd19; end
        step   = 4'(cyc - first);
        active = (pass != 3'd7) && (cyc - first) < 8'(nbits + 4'd2);
    end

    always_comb
        case (pass)
            3'd3:    trim = 6'd32;
            3'd4:    trim = 6'd0;
            3'd5:    trim = 6'd63;
            default: trim = trim_cal;
        endcase
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) wide <= 1'b0;
        else        wide <= (pass >= 3'd3 && pass <= 3'd5);

    // step 0: guard at 0 V; step 1: trial of bit 9; step s >= 2 reads the trial of bit 11 - s
    // and sets bit 10 - s, until bit 10 - nbits (the last trial) is read at step nbits + 1
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) vin_code <= 10'd512;
        else if (active) begin
            if (step == 4'd0 || step == 4'd1) vin_code <= 10'd512;
            else begin
                if (dec) vin_code[4'd11 - step] <= 1'b0;
                if (step != nbits + 4'd1) vin_code[4'd10 - step] <= 1'b1;
            end
        end
endmodule

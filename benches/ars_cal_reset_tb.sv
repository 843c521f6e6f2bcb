// Reset test of ars_cal (Icarus): with every input unknown or toggling at random, the outputs
// must be known (0 or 1, never x or z) from the first clock edge after rst_n falls, through
// the reset and for 20 cycles after its release with start held low. Prints
// "reset_unknowns = N": the number of (cycle, output bit) samples that were not 0 or 1.
`timescale 1ns/1ps
module ars_cal_reset_tb;
    logic clk = 0, rst_n = 1'bx, start = 1'bx, dec = 1'bx;
    logic cal, done;
    logic [5:0] trim;
    integer unknowns = 0, samples = 0, k;

    ars_cal dut (.clk, .rst_n, .start, .dec, .cal, .trim, .done);
    always #2.5 clk = ~clk;

    task sample;
        for (k = 0; k < 8; k = k + 1) begin
            samples = samples + 1;
            if ((k < 6 && $isunknown(trim[k])) || (k == 6 && $isunknown(cal)) || (k == 7 && $isunknown(done)))
                unknowns = unknowns + 1;
        end
    endtask

    initial begin
        #7  rst_n = 1'b0;                       // asynchronous reset, away from a clock edge
        @(posedge clk); #1 sample;
        repeat (4) begin @(posedge clk); dec = $urandom % 2; #1 sample; end
        start = 1'b0;
        #0.3 rst_n = 1'b1;                      // release off the clock edge
        repeat (20) begin @(posedge clk); dec = $urandom % 2; #1 sample; end
        if (samples != 25 * 8) begin
            $display("reset test: %0d samples, 200 expected", samples);
            $fatal(1);
        end
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end
endmodule

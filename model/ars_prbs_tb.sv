// ars_prbs_tb: the long PRBS record on the model, through the calibration loop. ars_cal searches
// the trim with the model in the loop (dec = OUT at the CLK rise), then 10,000 decisions of a
// PRBS7 (x^7 + x^6 + 1, seed 0x5a, the decide bench's) at +/-5 mV, a third each at common modes
// 0.6 V, (0.6 V + VDD) / 2 and VDD, CLK 5 ns 50 %, noise on. The bit applied at one rise is
// decided at the fall and read from OUT at the next rise. Prints prbs_errors, prbs_decisions,
// prbs_metastable, trim_code. Plusargs: those of ars_model and +vdd= (V).
`timescale 1ns/1fs
module ars_prbs_tb;
    real        vinp = 0.6 + 2.5e-3, vinn = 0.6 - 2.5e-3;   // the source's +5 mV while CAL shorts it
    logic       clk = 1'b0, rst_n = 1'b0, start = 1'b0;
    logic       cal, done, out, outb, valid;
    logic [5:0] trim;

    localparam integer NDEC   = 10000;
    localparam integer NWAIT  = 40;        // cycles allowed for a search (it takes about 10)
    localparam real    VD     = 5.0e-3;    // +/- differential, V
    real        vdd, vcm;
    logic [6:0] lfsr = 7'h5a;
    logic       dbit;
    integer     k, n, errors = 0, meta0;

    ars_cal   u_cal   (.clk, .rst_n, .start, .dec(out), .cal, .trim, .done);
    ars_model u_model (.vinp, .vinn, .clk, .cal, .trim, .out, .outb, .valid);

    always #2.5 clk = ~clk;

    initial begin
        u_model.arg_real("vdd", vdd);
        if (!(vdd > 0.6)) $fatal(1, "ars_prbs_tb: +vdd=%g is not above 0.6 V", vdd);
        // reset, then a start pulse; inputs are changed at falls, away from ars_cal's rises
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (3) @(negedge clk);
        start = 1'b1;
        @(negedge clk) start = 1'b0;
        for (n = 0; n < NWAIT && done !== 1'b1; n = n + 1) @(negedge clk);
        if (done !== 1'b1) $fatal(1, "ars_prbs_tb: no done within %0d cycles", NWAIT);
        // the record: bit at the rise, decision at the fall, OUT read at the next rise
        meta0 = u_model.n_meta;
        @(posedge clk);
        for (k = 0; k < NDEC; k = k + 1) begin
            vcm  = (k < NDEC / 3) ? 0.6 : (k < 2 * NDEC / 3) ? (0.6 + vdd) / 2.0 : vdd;
            dbit = lfsr[0];
            vinp = vcm + (dbit ? VD : -VD) / 2.0;
            vinn = vcm - (dbit ? VD : -VD) / 2.0;
            lfsr = {lfsr[5:0], lfsr[6] ^ lfsr[5]};
            @(posedge clk);
            if (out !== dbit) errors = errors + 1;
        end
        $display("prbs_errors = %0d", errors);
        $display("prbs_decisions = %0d", NDEC);
        $display("prbs_metastable = %0d", u_model.n_meta - meta0);
        $display("trim_code = %0d", trim);
        $finish;
    end
endmodule

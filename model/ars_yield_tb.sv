// ars_yield_tb: the post-trim offset yield on the model. 1,000 draws of the untrimmed offset at
// the pins from N(0, sigma); each is set in the model (vos = a * draw) and calibrated by ars_cal
// with the model in the loop, noise on. The residual at the pins is then
// |draw - step (code - 32)|, noise-free (the end codes saturate). Prints yield_within_2mv_pct
// (share of draws with a residual within 2 mV), residual_worst_mv, draws. Plusargs: those of
// ars_model, +sigma= (V); +seed= also seeds the draws; +list prints one "#" line a draw.
`timescale 1ns/1fs
module ars_yield_tb;
    real        vinp = 0.9, vinn = 0.9;     // mid common mode; CAL shorts the inputs anyway
    logic       clk = 1'b0, rst_n = 1'b0, start = 1'b0;
    logic       cal, done, out, outb, valid;
    logic [5:0] trim;

    localparam integer NDRAW  = 1000;
    localparam integer NWAIT  = 40;          // cycles allowed for a search (it takes about 10)
    localparam real    LIMIT  = 2.0e-3;      // yield bound on the residual, V
    real        sigma, vos_pins, resid, worst = 0.0;
    integer     dseed, k, n, code, n_within = 0;
    logic       list;

    ars_cal   u_cal   (.clk, .rst_n, .start, .dec(out), .cal, .trim, .done);
    ars_model u_model (.vinp, .vinn, .clk, .cal, .trim, .out, .outb, .valid);

    always #2.5 clk = ~clk;

    initial begin
        u_model.arg_real("sigma", sigma);
        u_model.arg_int("seed", dseed);
        dseed = dseed ^ 32'h5a5a5a5a;          // a stream apart from the model's noise
        list  = $test$plusargs("list");
        if (!(sigma >= 0.0)) $fatal(1, "ars_yield_tb: +sigma=%g is negative", sigma);
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (3) @(negedge clk);
        for (k = 0; k < NDRAW; k = k + 1) begin
            // a new offset between searches, then a start pulse; changes at falls, away from rises
            vos_pins    = sigma * ($dist_normal(dseed, 0, 1000000) / 1.0e6);
            u_model.vos = u_model.a * vos_pins;
            start = 1'b1;
            @(negedge clk) start = 1'b0;
            if (done !== 1'b0) $fatal(1, "ars_yield_tb: draw %0d: the search did not start", k);
            for (n = 0; n < NWAIT && done !== 1'b1; n = n + 1) @(negedge clk);
            if (done !== 1'b1) $fatal(1, "ars_yield_tb: draw %0d: no done within %0d cycles", k, NWAIT);
            code  = trim;
            resid = vos_pins - u_model.step * (code - 32.0);
            resid = (resid < 0.0) ? -resid : resid;
            if (resid <= LIMIT) n_within = n_within + 1;
            if (resid > worst)  worst  = resid;
            if (list) $display("# draw %0d vos_mv %.6f code %0d residual_mv %.6f", k, vos_pins * 1.0e3, code, resid * 1.0e3);
        end
        $display("yield_within_2mv_pct = %.1f", 100.0 * n_within / NDRAW);
        $display("residual_worst_mv = %.4f", worst * 1.0e3);
        $display("draws = %0d", NDRAW);
        $finish;
    end
endmodule

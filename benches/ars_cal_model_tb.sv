// Self-checking bench of the calibration logic (ars_cal) around the comparator's model
// (ars_model), Icarus, row logic_bench. ars_cal's dec is the model's OUT, its trim the model's
// trim, its cal the model's CAL (which shorts the inputs). Prints "cases = M" (checks made) and
// "failures = N" (checks failed), each failed check as a FAIL line; stops with $fatal, printing
// neither, when it made a count of checks other than the one its schedule sets.
//
// The model's parameters are its plusargs (each required); the bench reads a and step from it,
// runs the noisy cases at its +vn and the others at vn 0, and sets vos case by case.
//
// The logic's ideal answer. With the inputs shorted the model's OUT is 1 when
// step*(trim - 32) > p, p = vos/a the offset at the pins. A trial bit is cleared on OUT = 1, so
// the search ends on the largest code c with step*(c - 32) <= p (0 when there is none):
//   c = clamp(floor(p/step) + 32, 0, 63).
// Bound on the residual r = p - step*(c - 32), p inside [-32*step, 32*step): if c has a set bit,
// its lowest one was tried at code c and kept (OUT = 0), so r >= 0; if c has a clear bit, its
// lowest one was tried at c + 1 and cleared (OUT = 1), so r < step. Hence 0 <= r < step; a code
// one off either way leaves r < 0 or r >= step. Outside the range the code is the end code.
// With noise n (|n| <= d at the pins on every decision) the same steps give -d <= r < step + d.
//
// Checks of a search (start raised between two edges; edge 1 is the one that sees it):
//   code      noise 0, p in range: 0 <= r < step; beyond the range: code 0 (low) or 63 (high)
//             noise on: -5*vn <= r < step + 5*vn (d = 5 sigma, which any of the 160 noisy
//             decisions exceeds with odds below 1e-4; the seed is fixed; these checks count in
//             failures like the others; +vn above step/2 would leave the bound loose and stops)
//   sequence  noise 0: trim 32 after edges 1..SETTLE+1, then the trims of an ideal SAR on p (MSB
//             first), each for two edges (ars_cal reads a trial two cycles after it sets it),
//             then the final code
//   timing    cal high and done low after edges 1..SEARCH, cal low and done high after edge
//             SEARCH+1 and the HOLD edges after it; done rises once (a second start during the
//             search is ignored by ars_cal: it only starts from IDLE or FINISHED)
//   hold      trim stays at the code for HOLD edges after done while the offset moves to -p
//   decided   the model decided (VALID high, OUT known) before each of the SEARCH rises with cal
//             high: else the case is not a test of the logic
// Checks of a reset (rst_n low off an edge, in the middle of a search or after it):
//   reset     cal 0, trim 32, done 0 from 0.2 ns after rst_n falls and after each edge while low
//   idle      the same after each of 4 edges after release with start low (no search by itself)
//   then a search with a new offset, checked as above.
`timescale 1ns/1ps
module ars_cal_model_tb;
    localparam int  SETTLE = 2;                 // ars_cal's settling cycles (its default; checked)
    localparam int  SEARCH = SETTLE + 11;       // edges with cal high: settling, six two-cycle trials
    localparam int  HOLD   = 4;                 // edges watched after done
    localparam real TCK    = 5.0;               // ns, 200 MHz
    localparam real VCM = 0.6, VDIFF = 20e-3;   // inputs while searching: cal must short them
    // from the model's plusargs, read after time 0: a, step, and vn for the noisy cases (the
    // others run with vn 0); vos is set case by case
    real a_dm, step, vn_on;
    real widen;                                 // noisy cases: bound widened by 5 sigma
    real range;                                 // offsets in [-range, range) have a code
    // the schedule
    localparam int N_SWEEP = 128, N_RAND = 120, N_ENDS = 27, N_BEYOND = 12;
    localparam int N_RESTART = 2 * (SEARCH - 1) + 1, N_RESET = SEARCH + 2, N_NOISE = 20;
    localparam int N_QUIET = N_SWEEP + N_RAND + N_ENDS + N_BEYOND + N_RESTART + N_RESET;
    localparam int N_CHECKS = 5 * N_QUIET + 2 * N_RESET + 4 * N_NOISE;

    logic clk = 1'b0, rst_n = 1'b0, start = 1'b0;
    logic cal, done, out, outb, valid;
    logic [5:0] trim;
    real  vinp = VCM, vinn = VCM;

    ars_cal u_cal (.clk, .rst_n, .start, .dec(out), .cal, .trim, .done);    // as the product has it
    ars_model u_model (.vinp, .vinn, .clk, .cal, .trim, .out, .outb, .valid);

    always #(TCK / 2.0) clk = ~clk;

    // counts
    integer checks = 0, failures = 0, searches = 0, noisy_off = 0;
    integer done_rises = 0, decisions = 0, undecided = 0;
    always @(posedge done) done_rises = done_rises + 1;
    // a decision taken with cal high must be made before the next rise
    always @(negedge clk) begin
        #(TCK / 2.0 - 0.2);
        if (cal === 1'b1) begin
            decisions = decisions + 1;
            if (valid !== 1'b1 || $isunknown(out)) undecided = undecided + 1;
        end
    end

    task automatic check(input bit ok, input string what);
        checks = checks + 1;
        if (!ok) begin
            failures = failures + 1;
            $display("FAIL %s", what);
        end
    endtask

    // ideal SAR on p: trim after each of the six trial edges
    logic [5:0] sar_ref [1:6];
    task automatic ideal_sar(input real p);
        logic [5:0] c;
        c = 6'd32;
        for (int b = 5; b >= 0; b--) begin
            if (step * ($itor(c) - 32.0) > p) c[b] = 1'b0;
            if (b > 0) c[b - 1] = 1'b1;
            sar_ref[6 - b] = c;
        end
    endtask

    // fixed-seed draws (32-bit LCG), kept 1 % of a step off every threshold, so that the
    // noiseless answer is unique and the latch resolves well inside the half period
    int unsigned rng = 32'd20261225;
    task automatic draw(input real lo, input real hi, output real p);
        real f;
        do begin
            rng = rng * 32'd1664525 + 32'd1013904223;
            p = lo + (hi - lo) * $itor(rng >> 8) / 16777216.0;
            f = p / step - $floor(p / step);
        end while (f < 0.01 || f > 0.99);
    endtask

    // start a search on offset p (at the pins): start raised between edges, then edge 1 sees it
    task automatic begin_search(input real p, input bit noisy);
        real vd;
        @(negedge clk);
        start = 1'b0;                           // a full cycle low: the next raise is an edge
        u_model.vos = a_dm * p;
        u_model.vn  = noisy ? vn_on : 0.0;
        vd = (searches % 2) ? VDIFF : -VDIFF;
        vinp = VCM + vd / 2.0;
        vinn = VCM - vd / 2.0;
        searches = searches + 1;
        @(negedge clk);
        start = 1'b1;
    endtask

    // one search and its checks. restart: 0 none; -1 start held high from the first raise;
    // k >= 2 start lowered after edge 1 and raised again after edge k (for one cycle, or to the
    // end of the case with restart_hold)
    task automatic search(input string what, input real p, input bit noisy,
                          input int restart, input bit restart_hold);
        bit seq_ok = 1, time_ok = 1, hold_ok = 1, code_ok, dec_ok;
        logic [5:0] want, code = 6'bx;
        integer rises0, dec0, und0;
        real r;
        string tag;
        ideal_sar(p);
        begin_search(p, noisy);
        rises0 = done_rises; dec0 = decisions; und0 = undecided;
        for (int k = 1; k <= SEARCH + 1 + HOLD; k++) begin
            @(posedge clk);
            #0.1;
            if (k <= SEARCH) begin
                if (cal !== 1'b1 || done !== 1'b0) time_ok = 0;
            end else if (cal !== 1'b0 || done !== 1'b1) time_ok = 0;
            if (k <= SETTLE + 1)      want = 6'd32;
            else if (k <= SEARCH + 1) want = sar_ref[(k - SETTLE) / 2];
            else                      want = sar_ref[6];
            if (trim !== want) seq_ok = 0;
            if (k == SEARCH + 1) begin
                code = trim;
                u_model.vos = -a_dm * p;        // the comparator's answer moves; trim must not
            end
            if (k > SEARCH + 1 && trim !== code) hold_ok = 0;
            @(negedge clk);
            if (restart == -1)                          start = 1'b1;
            else if (restart > 0 && k == restart)       start = 1'b1;
            else if (!(restart_hold && restart > 0 && k > restart)) start = 1'b0;
        end
        if (done_rises - rises0 != 1) time_ok = 0;
        dec_ok = (decisions - dec0 == SEARCH) && (undecided == und0);
        start = 1'b0;
        r = p - step * ($itor(code) - 32.0);
        if ($isunknown(code))  code_ok = 0;
        else if (noisy)        code_ok = (r >= -widen) && (r < step + widen);
        else if (p < -range)   code_ok = (code == 6'd0);
        else if (p >= range)   code_ok = (code == 6'd63);
        else                   code_ok = (r >= 0.0) && (r < step);
        if (noisy && code !== sar_ref[6]) noisy_off = noisy_off + 1;
        tag = $sformatf("%s, offset %.4f mV at the pins:", what, p * 1e3);
        check(code_ok, $sformatf("%s code %0d, residual %.4f mV outside its bound", tag, code, r * 1e3));
        if (!noisy)
            check(seq_ok, $sformatf("%s trim sequence differs from the ideal SAR's (final %0d, ideal %0d)",
                                    tag, code, sar_ref[6]));
        check(time_ok, $sformatf("%s cal or done off their cycles, or done rose %0d times",
                                 tag, done_rises - rises0));
        check(hold_ok, $sformatf("%s trim moved after done", tag));
        check(dec_ok, $sformatf("%s %0d decisions with cal high, %0d not made in time",
                                tag, decisions - dec0, undecided - und0));
    endtask

    // a search on p broken by rst_n after edge `at` (1.3 ns after it, off the edge), then the
    // reset's checks; the caller runs a fresh search after it
    task automatic reset_mid(input string what, input real p, input int at);
        bit rst_ok = 1, idle_ok = 1;
        begin_search(p, 1'b0);
        @(posedge clk);                         // edge 1
        if (at > 1) begin
            @(negedge clk) start = 1'b0;
            repeat (at - 1) @(posedge clk);
        end
        #1.3 rst_n = 1'b0;
        #0.2 if (cal !== 1'b0 || trim !== 6'd32 || done !== 1'b0) rst_ok = 0;
        start = 1'b0;
        repeat (3) begin
            @(posedge clk);
            #0.1 if (cal !== 1'b0 || trim !== 6'd32 || done !== 1'b0) rst_ok = 0;
        end
        @(negedge clk);
        #0.7 rst_n = 1'b1;                      // release off the edge
        repeat (4) begin
            @(posedge clk);
            #0.1 if (cal !== 1'b0 || trim !== 6'd32 || done !== 1'b0) idle_ok = 0;
        end
        check(rst_ok, $sformatf("%s: outputs not at cal 0, trim 32, done 0 while rst_n low", what));
        check(idle_ok, $sformatf("%s: outputs moved after release with start low", what));
    endtask

    real p;
    integer i, fail0;
    int ends [0:8] = '{0, 1, 2, 31, 32, 33, 61, 62, 63};
    real fr [0:2] = '{0.01, 0.5, 0.99};
    real beyond [0:5];                          // past the ends: 0.01, 0.5, 1, 3 steps, 10 and 50 mV

    initial begin
        #0.5;                                   // after the model has read its plusargs
        if (u_cal.SETTLE != SETTLE) begin
            $display("logic bench: written for SETTLE %0d, ars_cal has %0d", SETTLE, u_cal.SETTLE);
            $fatal(1);
        end
        a_dm = u_model.a;  step = u_model.step;  vn_on = u_model.vn;
        if (!(vn_on > 0.0 && vn_on <= step / 2.0)) begin
            $display("logic bench: +vn is the noise of the noisy cases: above 0, at most step/2");
            $fatal(1);
        end
        widen = 5.0 * vn_on;
        range = 32.0 * step;
        beyond = '{0.01 * step, 0.5 * step, step, 3.0 * step, 10e-3, 50e-3};
        u_model.vos = 0.0;  u_model.vn = 0.0;
        $display("logic bench: a %.3f, step %.4f mV, noisy cases at %.4f mV rms, bound widened by %.4f mV",
                 a_dm, step * 1e3, vn_on * 1e3, widen * 1e3);
        #11.8 rst_n = 1'b1;
        repeat (3) @(posedge clk);

        // the range, two offsets a code, both signs
        fail0 = failures;
        for (i = 0; i < N_SWEEP; i++)
            search($sformatf("sweep %0d", i), step * (-32.0 + ($itor(i) + 0.37) / 2.0), 0, 0, 0);
        $display("logic bench: sweep of %0d offsets, %0d checks failed", N_SWEEP, failures - fail0);
        // fixed-seed offsets over the range and 4 steps beyond each end
        fail0 = failures;
        for (i = 0; i < N_RAND; i++) begin
            draw(-range - 4.0 * step, range + 4.0 * step, p);
            search($sformatf("random %0d", i), p, 0, 0, 0);
        end
        $display("logic bench: %0d random offsets, %0d checks failed", N_RAND, failures - fail0);
        // the end codes and their neighbours, low, middle and high in each code's window
        fail0 = failures;
        for (i = 0; i < N_ENDS; i++)
            search($sformatf("code %0d", ends[i / 3]),
                   step * ($itor(ends[i / 3]) - 32.0 + fr[i % 3]), 0, 0, 0);
        // beyond both ends: the end code, never a wrapped one
        for (i = 0; i < N_BEYOND; i++)
            search($sformatf("beyond %s", (i % 2) ? "high" : "low"),
                   (i % 2) ? range + beyond[i / 2] : -range - beyond[i / 2], 0, 0, 0);
        $display("logic bench: %0d end and beyond cases, %0d checks failed", N_ENDS + N_BEYOND,
                 failures - fail0);
        // start raised again during the search: one cycle, or held to the end; and held throughout
        fail0 = failures;
        for (i = 2; i <= SEARCH; i++) begin
            draw(-range, range, p);
            search($sformatf("restart pulse after edge %0d", i), p, 0, i, 0);
            draw(-range, range, p);
            search($sformatf("restart held after edge %0d", i), p, 0, i, 1);
        end
        draw(-range, range, p);
        search("start held throughout", p, 0, -1, 0);
        $display("logic bench: %0d searches with a second start, %0d checks failed", N_RESTART,
                 failures - fail0);
        // reset during the search (and just after), then a fresh search
        fail0 = failures;
        for (i = 1; i <= N_RESET; i++) begin
            draw(-range, range, p);
            reset_mid($sformatf("reset after edge %0d", i), p, i);
            draw(-range, range, p);
            search($sformatf("search after reset %0d", i), p, 0, 0, 0);
        end
        $display("logic bench: %0d resets, %0d checks failed", N_RESET, failures - fail0);
        // noise on
        fail0 = failures;
        for (i = 0; i < N_NOISE; i++) begin
            draw(-range + 2.0 * step, range - 2.0 * step, p);
            search($sformatf("noisy %0d", i), p, 1, 0, 0);
        end
        u_model.vn = 0.0;
        $display("logic bench: %0d searches with noise, %0d codes off the noiseless one, %0d checks failed",
                 N_NOISE, noisy_off, failures - fail0);

        if (checks != N_CHECKS) begin
            $display("logic bench: %0d checks made, %0d expected", checks, N_CHECKS);
            $fatal(1);
        end
        $display("cases = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // a schedule that cannot end is a bench that failed
    initial begin
        #200000;
        $display("logic bench: schedule not finished at 200 us");
        $fatal(1);
    end
endmodule

// Self-checking test of the bench logic (benches/ars_offset_logic.sv, benches/ars_tcq_logic.sv)
// around an ideal comparator: dec = (input > threshold), threshold = VOS - STEP * (trim - 31.5)
// mV, decided at each falling clock edge on the input set at the rising edge before. Written for
// tests/test_measure.py, which runs it with +vos=... (and +swap) and reads its PASS / FAIL lines.
`timescale 1ns/1ps
module bench_logic_tb;
    logic clk = 0, rst_n = 0;
    always #2.5 clk = ~clk;
    initial #12 rst_n = 1;

    real vos, step = 0.8;
    bit swap;                                  // +swap: a comparator of the wrong sign, which must fail
    initial begin
        if (!$value$plusargs("vos=%f", vos)) vos = 0.0;
        swap = $test$plusargs("swap");
    end

    // offset bench logic
    logic dec_o, cal_o, done_o, wide_o;  logic [5:0] trim_o;  logic [9:0] code_o;
    ars_offset_logic uo (.clk, .rst_n, .dec(dec_o), .held(1'b0), .cal(cal_o), .trim(trim_o),
                         .done(done_o), .wide(wide_o), .vin_code(code_o));
    // the same in held mode: the analog side holds code 20 on the T pins, but the logic's trim
    // while wide (the untrimmed pass)
    logic dec_h, cal_h, done_h, wide_h;  logic [5:0] trim_h, trim_held;  logic [9:0] code_h;
    ars_offset_logic uh (.clk, .rst_n, .dec(dec_h), .held(1'b1), .cal(cal_h), .trim(trim_h),
                         .done(done_h), .wide(wide_h), .vin_code(code_h));
    assign trim_held = wide_h ? trim_h : 6'd20;
    // tcq bench logic
    logic dec_t, cal_t, done_t, after_t, sgn_t;  logic [5:0] trim_t;  logic [9:0] code_t;
    ars_tcq_logic ut (.clk, .rst_n, .dec(dec_t), .cal(cal_t), .trim(trim_t), .done(done_t),
                      .after(after_t), .sgn(sgn_t), .vin_code(code_t));

    function real thr(input logic [5:0] t); thr = vos - step * ($itor(t) - 31.5); endfunction
    function real vin(input logic [9:0] c, input logic w);
        vin = (w ? 64.0 : 16.0) * ($itor(c) - 512.0) / 512.0;
    endfunction
    always @(negedge clk) begin
        dec_o <= swap ^ (cal_o ? (0.0 > thr(trim_o)) : (vin(code_o, wide_o) > thr(trim_o)));
        dec_t <= swap ^ (cal_t ? (0.0 > thr(trim_t)) : (vin(code_t, 1'b0) > thr(trim_t)));
        dec_h <= swap ^ (vin(code_h, wide_h) > thr(trim_held));
    end

    integer cyc = 0, fails = 0;
    always @(posedge clk) if (rst_n) cyc <= cyc + 1;

    task check(input string what, input real got, input real want, input real tol);
        if (got > want + tol || got < want - tol) begin
            $display("FAIL %s: %f mV, want %f +/- %f", what, got, want, tol); fails = fails + 1;
        end else $display("PASS %s: %f mV (want %f)", what, got, want);
    endtask

    // a pass's result: its last code plus half of its step (8-bit passes: 4 codes, 6-bit: 16),
    // read after the clock rise that resolves its last bit (cycle first + bits + 2), as the decks do
    real lsb, res;
    always @(negedge clk) begin
        case (cyc)
            29:  begin res = vin(code_o, wide_o) + 4*16.0/1024;    check("pass0 trimmed", res, thr(trim_o), 0.07); end
            59:  begin res = vin(code_o, wide_o) + 4*64.0/1024;    check("pass3 trim 32", res, thr(6'd32), 0.26); end
            67:  begin res = vin(code_o, wide_o) + 16*64.0/1024;   check("pass4 trim 0", res, thr(6'd0), 1.01); end
            75:  begin res = vin(code_o, wide_o) + 16*64.0/1024;   check("pass5 trim 63", res, thr(6'd63), 1.01); end
            102: begin res = vin(code_o, wide_o) + 4*16.0/1024;    check("pass6 trimmed again", res, thr(trim_o), 0.07); end
            13:  begin res = vin(code_h, wide_h) + 4*16.0/1024;    check("held pass0 code 20", res, thr(6'd20), 0.07); end
            23:  begin res = vin(code_h, wide_h) + 4*64.0/1024;    check("held pass3 trim 32", res, thr(6'd32), 0.26); end
            45:  begin res = vin(code_t, 1'b0) + 16.0/1024;        check("tcq threshold", res, thr(trim_t), 0.04); end
            120: begin
                if (!done_o || !done_t) begin $display("FAIL search not done"); fails = fails + 1; end
                if (!after_t) begin $display("FAIL tcq overdrive never started"); fails = fails + 1; end
                $display("trim %0d, %0d failures", trim_o, fails);
                $finish;
            end
        endcase
    end
endmodule

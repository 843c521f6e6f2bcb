// ars_tdec_tb: the model's decision time against overdrive, the figure compared with the
// extracted core (model_agree). Noise 0, trim 32, CLK 5 ns 50 %; the input is the model's own pin
// threshold (vos / a) plus or minus od, od in {0.1, 0.3, 1, 3, 10} mV, in an order that makes OUT
// toggle at every decision. Prints tdec_ps_p<od> and tdec_ps_n<od> (CLK fall to OUT, ps);
// a decision that does not toggle OUT is $fatal. Plusargs: those of ars_model.
`timescale 1ns/1fs
module ars_tdec_tb;
    real        vinp = 0.9, vinn = 0.9;
    logic       clk = 1'b0, cal = 1'b0;
    logic [5:0] trim = 6'd32;
    logic       out, outb, valid;

    localparam real VCM = 0.9;          // the model has no common-mode term
    real    od_mv [5];
    string  od_tag[5];
    real    t_fall, t_out;
    integer k, sgn;

    ars_model u_model (.vinp, .vinn, .clk, .cal, .trim, .out, .outb, .valid);

    always #2.5 clk = ~clk;
    always @(out) t_out = $realtime;

    // one decision at the threshold plus vd_over (V); returns the CLK fall to OUT delay in ps
    task automatic decide_once(input real vd_over, input logic want, input string name,
                               input logic toggle, output real tdec_ps);
        real vd;
        @(posedge clk);
        vd   = u_model.vos / u_model.a - u_model.step * (real'(trim) - 32.0) + vd_over;
        vinp = VCM + vd / 2.0;
        vinn = VCM - vd / 2.0;
        @(negedge clk) t_fall = $realtime;
        @(posedge clk);
        if (out !== want || outb !== !want || (toggle && !(t_out > t_fall)))
            $fatal(1, "ars_tdec_tb: %s: OUT did not toggle to %b after the fall at %.3f ns", name, want, t_fall);
        tdec_ps = (t_out - t_fall) * 1.0e3;
    endtask

    initial begin : run
        real tdec_ps;
        od_mv[0] = 0.1;  od_mv[1] = 0.3;  od_mv[2] = 1.0; od_mv[3] = 3.0; od_mv[4] = 10.0;
        od_tag[0] = "0p1"; od_tag[1] = "0p3"; od_tag[2] = "1"; od_tag[3] = "3"; od_tag[4] = "10";
        #1 u_model.vn = 0.0;
        decide_once(-10.0e-3, 1'b0, "prime", 1'b0, tdec_ps);   // OUT low before the first rise to 1
        for (k = 0; k < 5; k = k + 1) begin
            decide_once(od_mv[k] * 1.0e-3, 1'b1, {"p", od_tag[k]}, 1'b1, tdec_ps);
            $display("tdec_ps_p%s = %.4f", od_tag[k], tdec_ps);
            decide_once(-od_mv[k] * 1.0e-3, 1'b0, {"n", od_tag[k]}, 1'b1, tdec_ps);
            $display("tdec_ps_n%s = %.4f", od_tag[k], tdec_ps);
        end
        $finish;
    end
endmodule

// model_pins_tb: test case for ars_model's pin behaviour (tests/test_model.py), one cycle a check:
// VALID with the decision and low from the CLK rise, OUT held while CLK is high, the metastable
// cycle (OUT kept, VALID low, counted), CAL shorting the inputs, the trim direction, unknown
// controls. Prints "name = number"; run with the model's plusargs (vn 0 expected).
`timescale 1ns/1fs
module model_pins_tb;
    real        vinp = 0.9, vinn = 0.9;
    logic       clk = 1'b0, cal = 1'b0;
    logic [5:0] trim = 6'd32;
    logic       out, outb, valid;
    real        t_out, t_valid_up, t_valid_down, t_rise, t_fall;

    ars_model u_model (.vinp, .vinn, .clk, .cal, .trim, .out, .outb, .valid);

    always #2.5 clk = ~clk;
    always @(out) t_out = $realtime;
    always @(posedge valid) t_valid_up = $realtime;
    always @(negedge valid) t_valid_down = $realtime;
    always @(posedge clk) t_rise = $realtime;
    always @(negedge clk) t_fall = $realtime;

    // the pin threshold at trim 32
    function automatic real thr();
        thr = u_model.vos / u_model.a;
    endfunction

    task automatic apply(input real vd);
        vinp = 0.9 + vd / 2.0;
        vinn = 0.9 - vd / 2.0;
    endtask

    initial begin
        @(posedge clk);                                     // 2.5 ns
        apply(thr() - 2.0e-3);
        @(posedge clk);                                     // decided 0 at the 5 ns fall
        apply(thr() + 1.0e-3);
        @(negedge clk);                                     // 10 ns
        @(posedge clk) #0.001;                              // 12.5 ns: decided 1, VALID just fell
        $display("pin_tdec_ps = %.4f", (t_out - t_fall) * 1.0e3);
        $display("pin_valid_minus_out_ps = %.4f", (t_valid_up - t_out) * 1.0e3);
        $display("pin_valid_fall_minus_rise_ps = %.4f", (t_valid_down - t_rise) * 1.0e3);
        #2.0 $display("pin_out_held_high = %0d", (out === 1'b1 && outb === 1'b0 && valid === 1'b0));
        // metastable: t0 beyond the low phase, input asks for 0
        @(posedge clk) begin u_model.t0 = 3.0; apply(thr() - 1.0e-3); end
        @(negedge clk) #2.4;                                // 22.4 ns, just before the rise
        $display("pin_meta_out = %0d", out);
        $display("pin_meta_valid = %0d", valid);
        @(posedge clk) #0.001;
        $display("pin_n_meta = %0d", u_model.n_meta);
        // CAL shorts the inputs: 10 mV over the threshold, but vos > 0 decides 0
        @(posedge clk) #0.001 begin u_model.t0 = 0.35; cal = 1'b1; apply(thr() + 10.0e-3); end
        @(posedge clk) #0.001;
        $display("pin_cal_out = %0d", out);
        // trim 33 lowers the threshold by one step: half a step under the trim-32 threshold is a 1
        cal = 1'b0; trim = 6'd33; apply(thr() - 0.5 * u_model.step);
        @(posedge clk) #0.001;
        $display("pin_trim_up_out = %0d", out);
        trim = 6'd31; apply(thr() + 0.5 * u_model.step);
        @(posedge clk) #0.001;
        $display("pin_trim_down_out = %0d", out);
        trim = 6'bxxxxxx;
        @(posedge clk) #0.001;
        $display("pin_unknown_trim_out_x = %0d", (out === 1'bx && outb === 1'bx));
        $display("pin_n_dec = %0d", u_model.n_dec);
        $finish;
    end
endmodule

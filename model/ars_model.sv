// ars_model: timed real-number model of the AwareRailSlicer macro (level shifter, preamp with
// trim DAC, regenerative latch, SR hold), for the long records that the transistors cannot run.
//   VG = a (VINP - VINN + noise)                  level shifter; CAL high shorts INP to INN
//   V  = A (VG - vos + a step (trim - 32))        preamp; a code step lowers the pin threshold by step
//   decision at t0 + tau ln(vsat / |V|) after the CLK fall (t0 once |V| >= vsat), OUT = (V > 0)
//   VALID from the decision to the next CLK rise; OUT and OUTB hold their last decision.
// A decision that would land after the next CLK rise is metastable: counted in n_meta, and OUT
// is left as it was (the macro's PRE never comes, so the next cycle starts clean).
// Parameters from plusargs, in V and ns, each required: +a= +A= +vos= (at the preamp input)
// +tau= +t0= +vsat= +vn= (rms at the pins) +step= (at the pins) +seed= (integer). A missing or
// unparsable one is $fatal (vvp exits 1). They are module-level, so that a bench may set them
// hierarchically after time 0 (u_model.vos = ...).
`timescale 1ns/1fs
module ars_model (
    input  real        vinp,
    input  real        vinn,
    input  logic       clk,
    input  logic       cal,
    input  logic [5:0] trim,
    output logic       out,
    output logic       outb,
    output logic       valid
);
    real    a;                  // level-shift gain, differential (shifter bench)
    real    A;                  // preamp gain (preamp bench)
    real    vos;                // offset at the preamp input, V (offset bench)
    real    tau;                // regeneration time constant, ns (latch bench)
    real    t0;                 // fixed delay, ns (latch bench)
    real    vsat;               // preamp output at which the latch decides in t0, V
    real    vn;                 // input-referred noise, V rms at the pins (.noise estimate)
    real    step;               // trim DAC step at the pins, V
    integer seed;               // state of the noise generator

    integer n_dec  = 0;         // decisions made
    integer n_meta = 0;         // decisions that would have landed after the next CLK rise
    real    vd, v, tdec_ns;     // last sample: pin difference with noise, preamp output, delay
    logic   armed   = 1'b0;     // CLK has risen cleanly since the last fall (no decision at x -> 0)
    logic   pending = 1'b0;     // a decision is under way
    event   never;              // V = 0 exactly: regeneration never ends

    initial begin
        out = 1'b0; outb = 1'b1; valid = 1'b0;
    end

    // plusarg parsing, shared by the benches (u_model.arg_real): the whole value must be a number
    task automatic arg_real(input string key, output real val);
        string s, rest;
        if (!$value$plusargs({key, "=%s"}, s))
            $fatal(1, "ars_model: missing +%s=", key);
        if ($sscanf(s, "%f%s", val, rest) != 1)
            $fatal(1, "ars_model: +%s=%s is not a number", key, s);
    endtask

    task automatic arg_int(input string key, output integer val);
        string s, rest;
        if (!$value$plusargs({key, "=%s"}, s))
            $fatal(1, "ars_model: missing +%s=", key);
        if ($sscanf(s, "%d%s", val, rest) != 1)
            $fatal(1, "ars_model: +%s=%s is not an integer", key, s);
    endtask

    initial begin
        arg_real("a", a);       arg_real("A", A);       arg_real("vos", vos);
        arg_real("tau", tau);   arg_real("t0", t0);     arg_real("vsat", vsat);
        arg_real("vn", vn);     arg_real("step", step); arg_int("seed", seed);
        if (!(a > 0.0 && A > 0.0 && tau > 0.0 && t0 >= 0.0 && vsat > 0.0 && vn >= 0.0 && step > 0.0))
            $fatal(1, "ars_model: out of range: a=%g A=%g tau=%g t0=%g vsat=%g vn=%g step=%g",
                   a, A, tau, t0, vsat, vn, step);
    end

    // the sample instant is the CLK fall (the shifter's TG opens); the latch regenerates from V
    always @(negedge clk) begin : decide
        if (armed && clk === 1'b0 && ($isunknown(cal) || $isunknown(trim))) begin
            armed = 1'b0;                   // no decision on unknown controls
            out   = 1'bx;
            outb  = 1'bx;
        end else if (armed && clk === 1'b0) begin
            armed   = 1'b0;
            vd      = (cal ? 0.0 : vinp - vinn) + vn * ($dist_normal(seed, 0, 1000000) / 1.0e6);
            v       = A * (a * vd - vos + a * step * (real'(trim) - 32.0));
            pending = 1'b1;
            if (v == 0.0) @(never);
            tdec_ns = (v >= vsat || -v >= vsat) ? t0 : t0 + tau * $ln(vsat / (v > 0.0 ? v : -v));
            #(tdec_ns);
            out     = (v > 0.0);
            outb    = !out;
            valid   = 1'b1;
            pending = 1'b0;
            n_dec   = n_dec + 1;
        end
    end

    // CLK high resets the latch; a decision still under way is metastable
    always @(posedge clk) begin
        if (pending) begin
            disable decide;
            pending = 1'b0;
            n_meta  = n_meta + 1;
        end
        valid = 1'b0;
        armed = (clk === 1'b1);
    end
endmodule

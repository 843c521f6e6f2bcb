// ars_cal: successive-approximation offset search for AwareRailSlicer.
// start (rising) -> raise cal (the caltg shorts INP to INN), wait SETTLE cycles, then six trials
// MSB first, two cycles each: a trial bit is set at a CLK rise, the decision at the fall just
// after is ignored, and the rise two cycles after the set reads dec (OUT) of the second fall and
// keeps the bit when dec = 0. A DAC step reaches VOP - VON with a time constant of about 1.7 ns,
// and the first fall comes about 1.3 ns after the bit in the benches. A high dec means
// VOP - VON is still positive with the trial, and a trim bit steers its current to VOP, so that
// bit is cleared.
// Then cal falls, trim is held and done rises. Asynchronous reset, synchronous release.
`timescale 1ns/1ps
module ars_cal #(
    parameter int SETTLE = 2            // cycles for the shorted inputs and the new trim to settle
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       dec,
    output logic       cal,
    output logic [5:0] trim,
    output logic       done
);
    typedef enum logic [1:0] {IDLE, SETTLING, TRIAL, FINISHED} state_t;

    logic       rst_q1, rst_sync_n;     // reset synchroniser: asserts at once, releases on clk
    logic       start_q;                // start of the previous cycle, for its rising edge
    state_t     state;
    logic [2:0] bit_i;                  // bit under trial, 5 down to 0
    logic [1:0] wait_n;                 // settling cycles left
    logic       read_q;                 // this rise reads the trial's decision (else it lets it settle)

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {rst_sync_n, rst_q1} <= 2'b00;
        else        {rst_sync_n, rst_q1} <= {rst_q1, 1'b1};

    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            state   <= IDLE;
            start_q <= 1'b0;
            bit_i   <= 3'd5;
            wait_n  <= 2'd0;
            read_q  <= 1'b0;
            cal     <= 1'b0;
            trim    <= 6'b100000;       // mid scale until the first search
            done    <= 1'b0;
        end else begin
            start_q <= start;
            case (state)
                IDLE, FINISHED:
                    if (start && !start_q) begin
                        state  <= SETTLING;
                        cal    <= 1'b1;
                        done   <= 1'b0;
                        trim   <= 6'b100000;
                        bit_i  <= 3'd5;
                        wait_n <= 2'(SETTLE - 1);
                    end
                SETTLING:
                    if (wait_n == 2'd0) begin state <= TRIAL; read_q <= 1'b1; end
                    else                wait_n <= wait_n - 2'd1;
                TRIAL: if (!read_q) read_q <= 1'b1;
                else begin
                    read_q <= 1'b0;
                    if (dec) trim[bit_i] <= 1'b0;
                    if (bit_i == 3'd0) begin
                        state <= FINISHED;
                        cal   <= 1'b0;
                        done  <= 1'b1;
                    end else begin
                        trim[bit_i - 3'd1] <= 1'b1;
                        bit_i <= bit_i - 3'd1;
                    end
                end
                default: state <= IDLE;
            endcase
        end
    end
endmodule

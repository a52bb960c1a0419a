// ==========================================================================
// sequencer_model.sv  cycle reference of the self-test sequence
// ==========================================================================

`timescale 1ns/1ps

module sequencer_model #(
    parameter int WAKE   = 12,
    parameter int SETTLE = 6
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       en_in,
    input  logic [1:0] mode_in,
    input  logic [2:0] code,
    output logic       en,
    output logic [1:0] mode,
    output logic       cmp_clk,
    output logic [2:0] pass,
    output logic       done,
    output logic       busy
);

    // ----------------------------------------------------------------------
    // Timeline of one test
    // ----------------------------------------------------------------------

    // Steps count clock edges from the edge that samples the start; step 0
    // sets wideband and raises en. The wake wait is taken after every start,
    // whatever en_in was, because en may have risen too recently for the
    // amplifier to have settled. Each band's strobe follows its mode change
    // by SETTLE cycles, and its pass bit is stored on the edge after it.
    function automatic int strobe_step(int band);
        return WAKE + SETTLE + band * (SETTLE + 1);
    endfunction

    localparam int LAST_STEP = WAKE + SETTLE + 2 * (SETTLE + 1) + 1;

    function automatic logic [1:0] band_mode(int step);
        if (step <= strobe_step(0))
            return 2'b00;
        if (step <= strobe_step(1))
            return 2'b01;
        return 2'b10;
    endfunction

    // ----------------------------------------------------------------------
    // Expected outputs
    // ----------------------------------------------------------------------

    // step is -1 when idle. The reset synchroniser holds the sequencer for
    // two edges after rst_n rises, and a start already high at the third
    // edge counts as a rising one.
    int   step;
    int   held_edges;
    logic start_before;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step         = -1;
            held_edges   = 2;
            start_before = 1'b0;
            en           = 1'b0;
            mode         = 2'b00;
            cmp_clk      = 1'b0;
            pass         = 3'b000;
            done         = 1'b0;
            busy         = 1'b0;
        end else if (held_edges > 0) begin
            held_edges = held_edges - 1;
        end else begin
            if (step >= 0)
                step = step + 1;
            else if (start && !start_before)
                step = 0;
            start_before = start;

            if (step < 0) begin
                en      = en_in;
                mode    = mode_in;
                cmp_clk = 1'b0;
            end else begin
                en      = 1'b1;
                busy    = 1'b1;
                mode    = band_mode(step);
                cmp_clk = 1'b0;
                if (step == 0) begin
                    pass = 3'b000;
                    done = 1'b0;
                end
                for (int band = 0; band < 3; band++) begin
                    if (step == strobe_step(band))
                        cmp_clk = 1'b1;
                    if (step == strobe_step(band) + 1)
                        pass[band] = code[band];
                end
                if (step == LAST_STEP) begin
                    en   = en_in;
                    mode = mode_in;
                    done = 1'b1;
                    busy = 1'b0;
                    step = -1;
                end
            end
        end
    end

endmodule

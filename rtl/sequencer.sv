// ==========================================================================
// sequencer.sv  self-test sequencer of the trilna LNA
// ==========================================================================

`timescale 1ns/1ps

module sequencer #(
    parameter int WAKE   = 12,
    parameter int SETTLE = 6
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       en_in,
    input  logic [1:0] mode_in,
    input  logic       cmp,
    output logic       en,
    output logic [1:0] mode,
    output logic       cmp_clk,
    output logic [2:0] pass,
    output logic       done,
    output logic       busy
);

    // ----------------------------------------------------------------------
    // Constants
    // ----------------------------------------------------------------------

    localparam int COUNT_MAX   = (WAKE > SETTLE) ? WAKE : SETTLE;
    localparam int COUNT_WIDTH = $clog2(COUNT_MAX + 1);

    localparam logic [1:0] MODE_WIDE = 2'b00;
    localparam logic [1:0] MODE_LOW  = 2'b01;
    localparam logic [1:0] MODE_HIGH = 2'b10;

    typedef enum logic [1:0] {
        IDLE,
        WAKING,
        SETTLING,
        STROBING
    } state_t;

    // ----------------------------------------------------------------------
    // Reset synchroniser
    // ----------------------------------------------------------------------

    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // ----------------------------------------------------------------------
    // Start detection
    // ----------------------------------------------------------------------

    // A test starts on the rising edge of start, so a start held high runs
    // one test only. A start seen while busy is dropped.
    logic start_last;
    logic start_rise;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            start_last <= 1'b0;
        else
            start_last <= start;
    end

    assign start_rise = start && !start_last;

    // ----------------------------------------------------------------------
    // Sequence
    // ----------------------------------------------------------------------

    state_t                 state;
    logic [COUNT_WIDTH-1:0] count;
    logic [1:0]             band;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state   <= IDLE;
            count   <= '0;
            band    <= 2'd0;
            en      <= 1'b0;
            mode    <= MODE_WIDE;
            cmp_clk <= 1'b0;
            pass    <= 3'b000;
            done    <= 1'b0;
            busy    <= 1'b0;
        end else begin
            case (state)

                // pass-through
                IDLE: begin
                    cmp_clk <= 1'b0;
                    if (start_rise) begin
                        state <= WAKING;
                        count <= COUNT_WIDTH'(WAKE - 1);
                        band  <= 2'd0;
                        en    <= 1'b1;
                        mode  <= MODE_WIDE;
                        pass  <= 3'b000;
                        done  <= 1'b0;
                        busy  <= 1'b1;
                    end else begin
                        en    <= en_in;
                        mode  <= mode_in;
                    end
                end

                // amplifier wake-up, counted from start whatever en_in was
                WAKING: begin
                    if (count == '0) begin
                        state <= SETTLING;
                        count <= COUNT_WIDTH'(SETTLE - 1);
                    end else begin
                        count <= count - 1'b1;
                    end
                end

                // band settling, then strobe
                SETTLING: begin
                    if (count == '0) begin
                        state   <= STROBING;
                        cmp_clk <= 1'b1;
                    end else begin
                        count <= count - 1'b1;
                    end
                end

                // capture, then next band or finish
                STROBING: begin
                    cmp_clk    <= 1'b0;
                    pass[band] <= cmp;
                    if (band == 2'd2) begin
                        state <= IDLE;
                        en    <= en_in;
                        mode  <= mode_in;
                        done  <= 1'b1;
                        busy  <= 1'b0;
                    end else begin
                        state <= SETTLING;
                        count <= COUNT_WIDTH'(SETTLE - 1);
                        band  <= band + 1'b1;
                        mode  <= (band == 2'd0) ? MODE_LOW : MODE_HIGH;
                    end
                end

            endcase
        end
    end

endmodule

// ==========================================================================
// sequencer_reset_tb.sv  reset of the sequencer from unknown states
// ==========================================================================

`timescale 1ns/1ps

module sequencer_reset_tb;

    // ----------------------------------------------------------------------
    // Trials
    // ----------------------------------------------------------------------

    localparam int TRIALS      = 200;
    localparam int SEED        = 1291;
    localparam int PRINT_LIMIT = 10;
    localparam int SETTLED     = 6;

    int seed = SEED;

    // ----------------------------------------------------------------------
    // Clock, inputs and design
    // ----------------------------------------------------------------------

    // The clock itself is unknown until the first trial lets it run.
    logic phase       = 1'b0;
    logic clock_known = 1'b0;
    wire  clk         = clock_known ? phase : 1'bx;

    always #5 phase = ~phase;

    logic       rst_n;
    logic       start;
    logic       en_in;
    logic [1:0] mode_in;
    logic       cmp;

    logic       en;
    logic [1:0] mode;
    logic       cmp_clk;
    logic [2:0] pass;
    logic       done;
    logic       busy;

    sequencer dut (.*);

    // ----------------------------------------------------------------------
    // Checking
    // ----------------------------------------------------------------------

    int trial   = 0;
    int checks  = 0;
    int unknown = 0;

    task automatic count_unknown(string name, logic [2:0] value);
        if ($isunknown(value)) begin
            if (unknown < PRINT_LIMIT)
                $display("unknown output %s in trial %0d at %0.1f ns", name, trial, $realtime);
            unknown = unknown + 1;
        end
    endtask

    // $isunknown is applied to each output alone, because Icarus 13 returns
    // 1 for a concatenation of known values.
    task automatic check_outputs();
        checks = checks + 1;
        count_unknown("en",      {2'b00, en});
        count_unknown("mode",    {1'b0, mode});
        count_unknown("cmp_clk", {2'b00, cmp_clk});
        count_unknown("pass",    pass);
        count_unknown("done",    {2'b00, done});
        count_unknown("busy",    {2'b00, busy});
    endtask

    // Outputs are checked 1 ns after rst_n falls, and 9 ns after every
    // rising edge of the phase while rst_n is low and for the first six
    // rising edges after it rises. Those six cover both edges of the reset
    // synchroniser and four cycles of normal operation.
    task automatic check_after_edges(int count);
        repeat (count) begin
            @(posedge phase);
            #9;
            check_outputs();
        end
    endtask

    // ----------------------------------------------------------------------
    // Random stimulus and states
    // ----------------------------------------------------------------------

    function automatic int pick(int count);
        return $unsigned($random(seed)) % count;
    endfunction

    function automatic logic random_bit();
        case (pick(3))
            0:       return 1'b0;
            1:       return 1'b1;
            default: return 1'bx;
        endcase
    endfunction

    function automatic logic [3:0] random_bits();
        return {random_bit(), random_bit(), random_bit(), random_bit()};
    endfunction

    task automatic drive_known();
        start   = pick(4) == 0;
        en_in   = pick(2);
        mode_in = pick(4);
        cmp     = pick(2);
    endtask

    task automatic drive_unknown();
        start   = 1'bx;
        en_in   = 1'bx;
        mode_in = 2'bxx;
        cmp     = 1'bx;
    endtask

    // Every register is given 0, 1 or x bit by bit, except the state, which
    // Icarus can only step through its enumeration.
    task automatic scramble();
        logic [3:0] bits;
        repeat (pick(4))
            dut.state = dut.state.next();
        bits            = random_bits();
        dut.reset_sync  = bits[1:0];
        dut.start_last  = bits[2];
        dut.count       = random_bits();
        bits            = random_bits();
        dut.band        = bits[1:0];
        dut.en          = bits[2];
        dut.cmp_clk     = bits[3];
        bits            = random_bits();
        dut.mode        = bits[1:0];
        dut.done        = bits[2];
        dut.busy        = bits[3];
        dut.pass        = random_bits();
    endtask

    task automatic run_cycles(int count);
        repeat (count) begin
            @(posedge phase);
            #2;
            drive_known();
        end
    endtask

    // a point in the cycle, in steps of 0.1 ns
    task automatic wait_within_cycle();
        #(pick(100) * 0.1);
    endtask

    // ----------------------------------------------------------------------
    // Power-up, then random trials
    // ----------------------------------------------------------------------

    initial begin
        rst_n = 1'bx;
        drive_unknown();

        // power-up, with the clock unknown as well
        #3;
        rst_n = 1'b0;
        #1;
        check_outputs();
        check_after_edges(3);
        @(negedge phase);
        clock_known = 1'b1;
        check_after_edges(3);
        drive_known();
        wait_within_cycle();
        rst_n = 1'b1;
        check_after_edges(SETTLED);

        for (trial = 1; trial <= TRIALS; trial++) begin
            run_cycles(1 + pick(60));
            wait_within_cycle();
            scramble();
            wait_within_cycle();

            rst_n = 1'b0;
            drive_unknown();
            #1;
            check_outputs();
            check_after_edges(1 + pick(4));

            @(posedge phase);
            #2;
            drive_known();
            wait_within_cycle();
            rst_n = 1'b1;
            check_after_edges(SETTLED);
        end

        $display("trials = %0d", TRIALS);
        $display("checks = %0d", checks);
        $display("unknown = %0d", unknown);
        $display("end of sequencer_reset_tb");
        $finish;
    end

endmodule

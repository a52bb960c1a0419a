// ==========================================================================
// sequencer_tb.sv  self-checking testbench of the sequencer
// ==========================================================================

`timescale 1ns/1ps

module sequencer_tb;

    // ----------------------------------------------------------------------
    // Timing and parts
    // ----------------------------------------------------------------------

    localparam int WAKE        = 12;
    localparam int SETTLE      = 6;
    localparam int STROBE_WIDE = WAKE + SETTLE;
    localparam int LAST_STEP   = STROBE_WIDE + 2 * (SETTLE + 1) + 1;
    localparam int TEST_CYCLES = LAST_STEP + 4;
    localparam int PRINT_LIMIT = 10;

    // Output levels in dBm, with the threshold 5 dB below wideband. A good
    // part at 30 GHz has its low band 5 dB under it and its high band 4 dB
    // over it. The two bad parts miss by 2 and 3 dB.
    localparam int THRESHOLD_DBM = -20;

    typedef enum {GOOD_30, GOOD_24, LOW_30, HIGH_30} part_t;

    function automatic int band_level(int band, int wide, int low, int high);
        return (band == 0) ? wide : (band == 1) ? low : high;
    endfunction

    function automatic int part_level(part_t part, int band);
        case (part)
            //                            wideband  low band  high band
            GOOD_30: return band_level(band, -15,      -25,      -16);
            GOOD_24: return band_level(band, -15,      -16,      -25);
            LOW_30:  return band_level(band, -15,      -18,      -16);
            HIGH_30: return band_level(band, -15,      -25,      -23);
        endcase
    endfunction

    // ----------------------------------------------------------------------
    // Stimulus, design and references
    // ----------------------------------------------------------------------

    logic       clk = 1'b0;
    logic       rst_n;
    logic       start;
    logic       en_in;
    logic [1:0] mode_in;
    logic       cmp;

    logic [3:0][7:0]   level_dbm;
    logic signed [7:0] threshold_dbm;
    logic [2:0]        code;

    logic       en,        model_en;
    logic [1:0] mode,      model_mode;
    logic       cmp_clk,   model_cmp_clk;
    logic [2:0] pass,      model_pass;
    logic       done,      model_done;
    logic       busy,      model_busy;

    always #5 clk = ~clk;

    sequencer #(.WAKE(WAKE), .SETTLE(SETTLE)) dut (.*);

    comparator_model comparator (
        .en            (en),
        .mode          (mode),
        .cmp_clk       (cmp_clk),
        .level_dbm     (level_dbm),
        .threshold_dbm (threshold_dbm),
        .cmp           (cmp)
    );

    // the settled decision of each band, which a correct sequence stores
    always_comb
        for (int band = 0; band < 3; band++)
            code[band] = $signed(level_dbm[band]) > threshold_dbm;

    sequencer_model #(.WAKE(WAKE), .SETTLE(SETTLE)) model (
        .clk     (clk),
        .rst_n   (rst_n),
        .start   (start),
        .en_in   (en_in),
        .mode_in (mode_in),
        .code    (code),
        .en      (model_en),
        .mode    (model_mode),
        .cmp_clk (model_cmp_clk),
        .pass    (model_pass),
        .done    (model_done),
        .busy    (model_busy)
    );

    // ----------------------------------------------------------------------
    // Checking
    // ----------------------------------------------------------------------

    string case_name    = "none";
    int    case_errors  = 0;
    int    total_errors = 0;
    int    checks       = 0;
    int    printed      = 0;
    logic  checking     = 1'b0;

    task automatic mismatch(string what, logic [2:0] actual, logic [2:0] expected);
        case_errors = case_errors + 1;
        if (printed < PRINT_LIMIT)
            $display("mismatch in %s at %0.1f ns: %s is %b, expected %b",
                     case_name, $realtime, what, actual, expected);
        printed = printed + 1;
    endtask

    task automatic compare(string what, logic [2:0] actual, logic [2:0] expected);
        checks = checks + 1;
        if (actual !== expected)
            mismatch(what, actual, expected);
    endtask

    // Outputs change on rising edges only, so they are compared half a
    // cycle later. A reset asserted 2 ns after an edge is compared before
    // the next one, which checks that it acts asynchronously.
    always @(negedge clk)
        if (checking) begin
            compare("en",      en,      model_en);
            compare("mode",    mode,    model_mode);
            compare("cmp_clk", cmp_clk, model_cmp_clk);
            compare("pass",    pass,    model_pass);
            compare("done",    done,    model_done);
            compare("busy",    busy,    model_busy);
        end

    // the known code of the part, once its test is over
    task automatic expect_code(logic [2:0] known);
        checks = checks + 1;
        if (pass !== known || done !== 1'b1)
            mismatch("final code", pass, known);
    endtask

    // ----------------------------------------------------------------------
    // Stimulus helpers
    // ----------------------------------------------------------------------

    // Inputs change 2 ns after a rising edge.
    task automatic cycles(int count);
        repeat (count) @(posedge clk);
        #2;
    endtask

    task automatic set_part(part_t part);
        for (int band = 0; band < 3; band++)
            level_dbm[band] = part_level(part, band);
        level_dbm[3] = part_level(part, 0);
    endtask

    task automatic reset_sequencer();
        rst_n = 1'b0;
        cycles(2);
        rst_n = 1'b1;
        cycles(3);
    endtask

    task automatic begin_case(string name, part_t part);
        case_name   = name;
        case_errors = 0;
        printed     = 0;
        start       = 1'b0;
        en_in       = 1'b1;
        mode_in     = 2'b00;
        set_part(part);
        reset_sequencer();
        cycles(12);
    endtask

    task automatic end_case();
        if (case_errors > 0)
            $display("failed: %s, %0d errors", case_name, case_errors);
        total_errors = total_errors + case_errors;
    endtask

    task automatic pulse_start();
        start = 1'b1;
        cycles(1);
        start = 1'b0;
    endtask

    task automatic run_test(logic [2:0] known);
        pulse_start();
        cycles(TEST_CYCLES);
        expect_code(known);
    endtask

    // ----------------------------------------------------------------------
    // Cases
    // ----------------------------------------------------------------------

    initial begin
        rst_n         = 1'b1;
        start         = 1'b0;
        en_in         = 1'b0;
        mode_in       = 2'b00;
        threshold_dbm = THRESHOLD_DBM;
        set_part(GOOD_30);
        cycles(1);
        rst_n    = 1'b0;
        #1;
        checking = 1'b1;

        // good part at both ends of the band
        begin_case("good_30ghz", GOOD_30);
        run_test(3'b101);
        end_case();

        begin_case("good_24ghz", GOOD_24);
        run_test(3'b011);
        end_case();

        // parts that must fail
        begin_case("low_band_strong", LOW_30);
        run_test(3'b111);
        end_case();

        begin_case("high_band_weak", HIGH_30);
        run_test(3'b001);
        end_case();

        // start while the amplifier sleeps, and en falls back after done
        begin_case("start_en_low", GOOD_30);
        en_in   = 1'b0;
        mode_in = 2'b10;
        cycles(12);
        run_test(3'b101);
        cycles(4);
        end_case();

        // en_in and start rise on the same cycle
        begin_case("start_with_en", GOOD_30);
        en_in = 1'b0;
        cycles(12);
        en_in = 1'b1;
        run_test(3'b101);
        end_case();

        // start held past done runs one test
        begin_case("start_held", GOOD_30);
        start = 1'b1;
        cycles(2 * TEST_CYCLES);
        start = 1'b0;
        cycles(4);
        expect_code(3'b101);
        end_case();

        // starts while busy, on the strobe, store and last edges among
        // others, are dropped; a start after done runs a second test
        begin_case("start_while_busy", GOOD_30);
        start = 1'b1;
        cycles(1);
        for (int step = 1; step <= LAST_STEP + 2; step++) begin
            start = (step == 3 || step == STROBE_WIDE || step == STROBE_WIDE + 1
                     || step == STROBE_WIDE + SETTLE + 1 || step == LAST_STEP);
            cycles(1);
        end
        start = 1'b0;
        expect_code(3'b101);
        set_part(GOOD_24);
        cycles(8);
        run_test(3'b011);
        end_case();

        // reset during low-band settling, then a whole test
        begin_case("reset_mid_test", GOOD_30);
        pulse_start();
        cycles(STROBE_WIDE + 3);
        rst_n = 1'b0;
        cycles(3);
        rst_n = 1'b1;
        cycles(4);
        run_test(3'b101);
        end_case();

        // en_in and mode_in moving while busy are ignored
        begin_case("inputs_while_busy", GOOD_30);
        pulse_start();
        for (int step = 1; step <= TEST_CYCLES; step++) begin
            en_in   = step[0];
            mode_in = step[2:1];
            cycles(1);
        end
        en_in = 1'b1;
        cycles(2);
        expect_code(3'b101);
        end_case();

        // pass-through when idle, before a test and with pass held after it
        begin_case("idle_pass_through", GOOD_30);
        for (int round = 0; round < 2; round++) begin
            for (int value = 0; value < 8; value++) begin
                en_in   = value[2];
                mode_in = value[1:0];
                cycles(1 + value % 3);
            end
            if (round == 0) begin
                en_in   = 1'b1;
                mode_in = 2'b00;
                cycles(4);
                run_test(3'b101);
            end
        end
        end_case();

        checking = 1'b0;
        $display("checks = %0d", checks);
        $display("errors = %0d", total_errors);
        $display("end of sequencer_tb");
        $finish;
    end

endmodule

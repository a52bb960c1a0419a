// ==========================================================================
// comparator_model.sv  behavioural detector and latched comparator
// ==========================================================================

`timescale 1ns/1ps

module comparator_model #(
    parameter real WAKE_NS   = 100.0,
    parameter real SETTLE_NS = 50.0,
    parameter real LATCH_NS  = 1.0
) (
    input  logic              en,
    input  logic [1:0]        mode,
    input  logic              cmp_clk,
    input  logic [3:0][7:0]   level_dbm,
    input  logic signed [7:0] threshold_dbm,
    output logic              cmp
);

    // ----------------------------------------------------------------------
    // Settling
    // ----------------------------------------------------------------------

    // The amplifier is taken as settled 100 ns after en rises and the
    // detector 50 ns after a change of mode or tone. Both are a cycle or more
    // inside the sequencer's waits, so a strobe taken early latches x.
    realtime ready_ns = 0.0;

    function automatic realtime later(realtime first, realtime second);
        return (first > second) ? first : second;
    endfunction

    always @(en)
        ready_ns = later(ready_ns, $realtime + ((en === 1'b1) ? WAKE_NS : SETTLE_NS));

    always @(mode or level_dbm or threshold_dbm)
        ready_ns = later(ready_ns, $realtime + SETTLE_NS);

    // ----------------------------------------------------------------------
    // Decision and latch
    // ----------------------------------------------------------------------

    // Mode 11 is the reserved wideband code and has its own level entry.
    function automatic logic decision();
        if ($realtime < ready_ns || $isunknown(en) || $isunknown(mode))
            return 1'bx;
        return en && ($signed(level_dbm[mode]) > threshold_dbm);
    endfunction

    initial cmp = 1'bx;

    always @(posedge cmp_clk) begin
        logic latched;
        latched = decision();
        cmp <= #(LATCH_NS) latched;
    end

endmodule

// -----------------------------------------------------------------------------
// scr_model.sv    real-number model of the bench SCR
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module scr_model #(
    parameter real STEP_NS    = 0.25,   // ns, time step of the guard model
    parameter real REGEN_NS   = 9.9,    // ns, trigger to half the latched current
    parameter real HOLD_V     = 1.73,   // V, lowest voltage of the latched line
    parameter real HOLD_MA    = 33.3,   // mA, current at HOLD_V, below it the SCR lets go
    parameter real RON_OHM    = 18.0,   // ohm, slope of the latched line
    parameter real STORAGE_NS = 224.0   // ns, below HOLD_MA before the stored charge is gone
) (
    input  logic tick,       // one change per time step, after v_domain is updated
    input  logic trigger,    // trigger pulse, at least one step long
    input  real  v_domain,   // V
    output real  i_ma,       // mA, anode to cathode
    output logic latched
);

    // -------------------------------------------------------------------------
    // State
    // -------------------------------------------------------------------------

    logic trigger_last;
    logic regenerating;
    real  regen_ns;
    real  below_ns;
    real  line_ma;

    initial begin
        trigger_last = 1'b0;
        regenerating = 1'b0;
        latched      = 1'b0;
        regen_ns     = 0.0;
        below_ns     = 0.0;
        i_ma         = 0.0;
    end

    // -------------------------------------------------------------------------
    // Latch, conduction and release
    // -------------------------------------------------------------------------

    always @(tick) begin
        if (trigger && !trigger_last && !latched) begin
            regenerating = 1'b1;
            regen_ns     = 0.0;
        end
        trigger_last = trigger;

        if (regenerating) begin
            regen_ns = regen_ns + STEP_NS;
            if (regen_ns >= REGEN_NS) begin
                regenerating = 1'b0;
                latched      = 1'b1;
                below_ns     = 0.0;
            end
        end

        // latched line through the holding point
        line_ma = HOLD_MA + (v_domain - HOLD_V) / RON_OHM * 1.0e3;
        if (line_ma < 0.0)
            line_ma = 0.0;

        if (latched) begin
            if (line_ma < HOLD_MA) begin
                below_ns = below_ns + STEP_NS;
                if (below_ns >= STORAGE_NS)
                    latched = 1'b0;
            end else begin
                below_ns = 0.0;
            end
        end

        i_ma = latched ? line_ma : 0.0;
    end

endmodule

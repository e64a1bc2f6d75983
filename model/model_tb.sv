// -----------------------------------------------------------------------------
// model_tb.sv    latch events on the real-number model
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

// MODEL_PARAMETERS, EVENT_CODE and SUPPLY_V, written by the run script
`include "params.svh"

module model_tb;

    // -------------------------------------------------------------------------
    // Schedule
    // -------------------------------------------------------------------------

    // The first event gives the stop time, the ten after it are counted. The
    // trigger is that of the guard bench's first event. As in the transistor
    // decks, the schedule leaves room for an off-time of up to 10 us.
    localparam real FIRST_NS    = 14000.0;
    localparam real SPACING_NS  = 12000.0;
    localparam int  REPEATS     = 10;
    localparam real TRIGGER_NS  = 90.0;
    localparam real RAMP_NS     = 2000.0;
    localparam real CORE_NS     = 1200.0;
    localparam real SAMPLE_NS   = 0.25;
    localparam real CUT_MA      = 1.0;
    localparam real STOP_MAX_NS = 1000.0;
    localparam real BACK_MAX_NS = 5000.0;

    // -------------------------------------------------------------------------
    // Guard
    // -------------------------------------------------------------------------

    real        vdd, load_ma, workload_ma;
    logic       core_on, mask, scr_trigger;
    logic [4:0] code;
    logic       trip, armed;
    real        v_domain, i_header_ma, i_scr_ma, v_sense;

    delis_model #(`MODEL_PARAMETERS) dut (
        .vdd         (vdd),
        .core_on     (core_on),
        .code        (code),
        .mask        (mask),
        .load_ma     (load_ma),
        .workload_ma (workload_ma),
        .scr_trigger (scr_trigger),
        .trip        (trip),
        .armed       (armed),
        .v_domain    (v_domain),
        .i_header_ma (i_header_ma),
        .i_scr_ma    (i_scr_ma),
        .v_sense     (v_sense)
    );

    // -------------------------------------------------------------------------
    // Supplies
    // -------------------------------------------------------------------------

    // vdd ramps in 2 us as in the benches, and vdd_core is taken as present
    // once its own 2 us ramp passes the driver's detector, near 0.7 V.
    initial begin
        vdd         = 0.0;
        core_on     = 1'b0;
        code        = 5'(`EVENT_CODE);
        mask        = 1'b0;
        load_ma     = 10.0;
        workload_ma = 0.0;
        scr_trigger = 1'b0;
        fork
            begin
                for (int step = 1; step <= 2000; step++) begin
                    #(RAMP_NS / 2000.0);
                    vdd = `SUPPLY_V * step / 2000.0;
                end
            end
            begin
                #(CORE_NS);
                core_on = 1'b1;
            end
        join_none
    end

    // -------------------------------------------------------------------------
    // One latch event
    // -------------------------------------------------------------------------

    // Times are interpolated between samples. A measure that is not found
    // stays negative.
    task automatic latch_event(output real stop_ns, output real back_ns,
                               output int retrips, output logic latched);
        real  start, now, last_ma, last_v, t_cut, t_trip, t_back;
        logic last_trip;

        start     = $realtime;
        t_cut     = -1.0;
        t_trip    = -1.0;
        t_back    = -1.0;
        retrips   = 0;
        latched   = 1'b0;
        last_ma   = i_header_ma;
        last_v    = v_domain;
        last_trip = trip;
        scr_trigger = 1'b1;

        while ($realtime < start + SPACING_NS - SAMPLE_NS) begin
            #(SAMPLE_NS);
            now = $realtime;
            if (now >= start + TRIGGER_NS)
                scr_trigger = 1'b0;
            if (i_scr_ma > 0.0)
                latched = 1'b1;
            if (t_cut < 0.0 && last_ma >= CUT_MA && i_header_ma < CUT_MA)
                t_cut = now - SAMPLE_NS * (CUT_MA - i_header_ma) / (last_ma - i_header_ma);
            if (trip && !last_trip) begin
                if (t_trip < 0.0)
                    t_trip = now;
                else
                    retrips++;
            end
            if (t_trip >= 0.0 && t_back < 0.0 && last_v < 0.95 * vdd && v_domain >= 0.95 * vdd)
                t_back = now - SAMPLE_NS * (v_domain - 0.95 * vdd) / (v_domain - last_v);
            last_ma   = i_header_ma;
            last_v    = v_domain;
            last_trip = trip;
        end

        stop_ns = t_cut < 0.0 ? -1.0 : t_cut - start;
        back_ns = t_back < 0.0 ? -1.0 : t_back - t_trip;
    endtask

    // -------------------------------------------------------------------------
    // Events
    // -------------------------------------------------------------------------

    real  stop_ns, back_ns;
    int   retrips, cleared;
    logic latched;

    initial begin
        #(FIRST_NS);
        if (!armed || i_header_ma < 5.0)
            $fatal(1, "model_tb: the guard had not settled at 10 mA before the first event");

        latch_event(stop_ns, back_ns, retrips, latched);
        if (stop_ns < 0.0)
            $fatal(1, "model_tb: the header current never fell below 1 mA after the first trigger");
        $display("model_stop_ns = %.3f", stop_ns);

        cleared = 0;
        for (int event_index = 1; event_index <= REPEATS; event_index++) begin
            latch_event(stop_ns, back_ns, retrips, latched);
            $display("event %0d: stop %.3f ns, recovery %.3f us, trips after %0d, latched %0d",
                     event_index, stop_ns, back_ns / 1000.0, retrips, latched);
            if (latched && stop_ns >= 0.0 && stop_ns <= STOP_MAX_NS
                    && back_ns >= 0.0 && back_ns <= BACK_MAX_NS && retrips == 0)
                cleared++;
        end
        $display("events_cleared = %0d", cleared);
        $finish;
    end

endmodule

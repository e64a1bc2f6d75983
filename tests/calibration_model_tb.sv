// -----------------------------------------------------------------------------
// calibration_model_tb.sv    calibration logic around the guard model
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module calibration_model_tb;

    // -------------------------------------------------------------------------
    // Bench constants
    // -------------------------------------------------------------------------

    localparam real    CLOCK_PERIOD  = 100.0;
    localparam real    PULSE_OFFSET  = 50.0;      // workload pulse after each rising edge
    localparam real    PULSE_WIDTH   = 20.0;
    localparam real    GLITCH_WIDTH  = 80.0;      // one long pulse, the spurious trip
    localparam real    SUPPLY        = 3.3;
    localparam real    SUPPLY_RAMP   = 2000.0;    // 0 to 3.3 V
    localparam real    LOAD_MA       = 10.0;
    localparam real    GROWN_MA      = 45.0;      // DC load of a final trial that trips
    localparam integer DONE_CYCLES   = 300;       // 30 us from armed, one search
    localparam integer RECOVER_CYCLES = 100;      // bounded wait for armed after a latch
    localparam integer ARMED_CYCLES  = 200;       // 20 us from vdd
    localparam integer QUIET_CYCLES  = 100;       // workload cycles after calibration
    localparam integer PROBE_SETTLE  = 40;        // cycles before a reference watch
    localparam integer PROBE_WATCH   = 10;        // cycles of a reference watch
    localparam real    TRIGGER_NS    = 90.0;      // SCR trigger pulse
    localparam real    SAMPLE_NS     = 0.25;
    localparam real    CUT_MA        = 1.0;
    localparam real    STOP_MAX_NS   = 1000.0;
    localparam integer MAX_RESTARTS  = 2;

    localparam logic [4:0] RESET_CODE    = 5'd10;
    localparam logic [4:0] FALLBACK_CODE = 5'd10;

    `include "calibration_expect.svh"

    // With LONG_OFFTIME both guards hold the header off for the off-time's
    // upper bound, so a trip seen just before a code change is still high
    // when the next trial starts settling.
`ifdef LONG_OFFTIME
    localparam real OFFTIME_NS = 1400.0;
    `define GUARD_PARAMETERS #(.OFFTIME_NS(OFFTIME_NS))
`else
    `define GUARD_PARAMETERS
`endif

    // -------------------------------------------------------------------------
    // Clock, supplies and workload
    // -------------------------------------------------------------------------

    logic clk = 1'b0;
    logic rst_n;
    logic core_on;
    real  vdd;
    real  pulse_ma;
    real  load_ma;
    real  workload_ma;
    logic workload_on;
    logic pulses_wanted;
    logic glitch_wanted;
    logic scr_trigger;
    logic grow_wanted;
    logic grown;
    real  base_load_ma;

    always #(CLOCK_PERIOD / 2.0) clk = ~clk;

    // The 40 mA boot pulses, 20 ns every 100 ns. A glitch widens the first
    // pulse of the logic's first watch window.
    always @(posedge clk) begin
        #(PULSE_OFFSET);
        if (workload_on && !grown) begin
            workload_ma = pulse_ma;
            if (glitch_wanted && logic_under_test.state == logic_under_test.WATCH) begin
                glitch_wanted = 1'b0;
                #(GLITCH_WIDTH);
            end else begin
                #(PULSE_WIDTH);
            end
        end
        workload_ma = 0.0;
    end

    // -------------------------------------------------------------------------
    // Logic and guard model
    // -------------------------------------------------------------------------

    logic [4:0] code, model_code;
    logic       mask, model_mask, done, fail;
    logic       trip, armed;
    real        v_domain, i_header_ma, i_scr_ma, v_sense;

    calibration logic_under_test (
        .clk   (clk),
        .rst_n (rst_n),
        .trip  (trip),
        .armed (armed),
        .code  (code),
        .mask  (mask),
        .done  (done),
        .fail  (fail)
    );

    // A workload that grows in every final trial draws GROWN_MA of DC in place
    // of the pulses. It stays below the coarse trip, so the final trial trips
    // on the fine threshold and not through a cut.
    assign grown = grow_wanted && logic_under_test.final_trial && !done;

    always @(grown or base_load_ma)
        load_ma = grown ? GROWN_MA : base_load_ma;

    // Without vdd_core the level shifters fall into the reset pattern.
    assign model_code = core_on ? code : RESET_CODE;
    assign model_mask = core_on ? mask : 1'b0;

    delis_model `GUARD_PARAMETERS guard (
        .vdd         (vdd),
        .core_on     (core_on),
        .code        (model_code),
        .mask        (model_mask),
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
    // Reference guard
    // -------------------------------------------------------------------------

    // A second model with the same parameters, held at each code in turn with
    // the header masked on, gives the lowest code that does not trip on the
    // same workload. The logic must land two codes above it.
    logic [4:0] probe_code;
    logic       probe_trip, probe_armed;
    real        probe_vdd;
    real        probe_domain, probe_header_ma, probe_scr_ma, probe_sense;

    delis_model `GUARD_PARAMETERS reference (
        .vdd         (probe_vdd),
        .core_on     (1'b1),
        .code        (probe_code),
        .mask        (1'b1),
        .load_ma     (load_ma),
        .workload_ma (workload_ma),
        .scr_trigger (1'b0),
        .trip        (probe_trip),
        .armed       (probe_armed),
        .v_domain    (probe_domain),
        .i_header_ma (probe_header_ma),
        .i_scr_ma    (probe_scr_ma),
        .v_sense     (probe_sense)
    );
    logic probe_tripped;

    always @(posedge probe_trip) probe_tripped = 1'b1;

    // lowest clean code, or 32 when every code trips
    task automatic find_lowest_clean(output integer lowest);
        probe_vdd = 0.0;
        #(10.0 * CLOCK_PERIOD);
        ramp_supply(1'b1);
        wait_armed(1'b1, "reference");
        workload_on = pulses_wanted;
        lowest = 32;
        for (integer value = 0; value < 32; value++) begin
            probe_code = value[4:0];
            repeat (PROBE_SETTLE) @(posedge clk);
            probe_tripped = probe_trip;
            repeat (PROBE_WATCH) @(posedge clk);
            if (!probe_tripped && !probe_trip) begin
                lowest = value;
                break;
            end
        end
        workload_on = 1'b0;
        probe_vdd   = 0.0;
    endtask

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------

    integer failures        = 0;
    integer unknown_outputs = 0;

    task automatic check(input string name, input logic condition, input string detail);
        if (!condition) begin
            failures = failures + 1;
            $display("FAIL %s: %s", name, detail);
        end
    endtask

    // Icarus 13 gives 1 for $isunknown of a concatenation with every bit
    // known, so the reduction XOR tests for X and Z instead.
    always @(posedge clk or negedge clk)
        if (rst_n === 1'b1 && (^{code, mask, done, fail}) === 1'bx) begin
            if (unknown_outputs == 0)
                $display("FAIL unknown output %b %b%b%b at %0t", code, mask, done, fail, $time);
            unknown_outputs = unknown_outputs + 1;
        end

    // Mask may rise only once the guard has reported itself armed. A trip
    // inside the synchroniser's two cycles can take armed low again by then.
    logic mask_early;
    logic armed_seen;
    logic flag_unpowered;

    always @(posedge armed)
        armed_seen = 1'b1;

    always @(posedge mask)
        if (!armed_seen)
            mask_early = 1'b1;

    always @(posedge trip)
        if (vdd == 0.0)
            flag_unpowered = 1'b1;

    // trips counted after calibration
    integer late_trips;
    logic   counting;

    always @(posedge trip)
        if (counting)
            late_trips = late_trips + 1;

    // cuts during the search
    logic cut_in_search;

    always @(negedge armed)
        if (rst_n === 1'b1 && done === 1'b0)
            cut_in_search = 1'b1;

    // cycles since the latest search start
    integer search_cycle;

    always @(negedge clk)
        if (logic_under_test.state == logic_under_test.START)
            search_cycle = 0;
        else
            search_cycle = search_cycle + 1;

    // -------------------------------------------------------------------------
    // Latch event
    // -------------------------------------------------------------------------

    // Stop time from the trigger to the header current below 1 mA, negative
    // when not found. Times are interpolated between samples.
    real  stop_ns;
    real  header_at_trigger;
    logic scr_latched;

    task automatic trigger_latch();
        real start, now, last_ma;

        start             = $realtime;
        stop_ns           = -1.0;
        scr_latched       = 1'b0;
        header_at_trigger = i_header_ma;
        last_ma           = i_header_ma;
        scr_trigger       = 1'b1;
        while ($realtime < start + STOP_MAX_NS) begin
            #(SAMPLE_NS);
            now = $realtime;
            if (now >= start + TRIGGER_NS)
                scr_trigger = 1'b0;
            if (i_scr_ma > 0.0)
                scr_latched = 1'b1;
            if (stop_ns < 0.0 && last_ma >= CUT_MA && i_header_ma < CUT_MA)
                stop_ns = now - SAMPLE_NS * (CUT_MA - i_header_ma) / (last_ma - i_header_ma) - start;
            last_ma = i_header_ma;
        end
        scr_trigger = 1'b0;
    endtask

    // -------------------------------------------------------------------------
    // Supply ramps and bounded waits
    // -------------------------------------------------------------------------

    // The guard under test and the reference each have their own supply.
    task automatic ramp_supply(input logic of_reference);
        for (integer step = 1; step <= 100; step++) begin
            #(SUPPLY_RAMP / 100.0);
            if (of_reference)
                probe_vdd = SUPPLY * step / 100.0;
            else
                vdd = SUPPLY * step / 100.0;
        end
    endtask

    task automatic wait_armed(input logic of_reference, input string name);
        integer count;
        count = 0;
        while ((of_reference ? probe_armed : armed) !== 1'b1 && count < ARMED_CYCLES) begin
            @(posedge clk);
            count = count + 1;
        end
        check(name, (of_reference ? probe_armed : armed) === 1'b1,
              $sformatf("guard not armed within %0d cycles of vdd", ARMED_CYCLES));
    endtask

    // -------------------------------------------------------------------------
    // One calibration
    // -------------------------------------------------------------------------

    // The workload starts once the guard is armed, because pulses above the
    // reset-code threshold would keep it cutting through the soft start and
    // it would never arm.

    // A latch is triggered latch_cycle cycles after the guard is armed, and a
    // glitch widens one pulse in the first watch. Each costs one search.
    // With latch_every_search the latch comes latch_cycle cycles into every
    // search, and with grow_wanted every final trial trips. Either ends with
    // fail set and the fallback code once the restarts run out.
    logic latch_every_search;

    task automatic calibrate(input string name, input real pulse, input real load,
                             input logic pulses, input real vdd_lead, input integer latch_cycle,
                             input logic glitch);
        integer lowest, expected_code, errors_before, cycles, limit, restarts, latches;
        logic   expected_fail, every_search_fails;
        string  stop_text;

        errors_before      = failures;
        pulse_ma           = pulse;
        base_load_ma       = load;
        pulses_wanted      = pulses;
        workload_on        = 1'b0;
        glitch_wanted      = 1'b0;
        stop_ns            = -1.0;
        latches            = 0;
        cut_in_search      = 1'b0;
        every_search_fails = latch_every_search || grow_wanted;
        restarts           = every_search_fails ? MAX_RESTARTS : latch_cycle >= 0 || glitch ? 1 : 0;
        limit              = (restarts + 1) * DONE_CYCLES + restarts * RECOVER_CYCLES;
        if (latch_every_search)
            limit = limit + RECOVER_CYCLES;

        // reference search, with the logic in reset and vdd down
        rst_n   = 1'b0;
        core_on = 1'b0;
        vdd     = 0.0;
        find_lowest_clean(lowest);
        expected_result(lowest, expected_code, expected_fail);
        if (every_search_fails) begin
            expected_code = FALLBACK_CODE;
            expected_fail = 1'b1;
        end

        // power-up, vdd_core and reset first when vdd_lead is set
        mask_early     = 1'b0;
        armed_seen     = 1'b0;
        flag_unpowered = 1'b0;
        @(posedge clk);
        core_on = 1'b1;
        #(CLOCK_PERIOD * 3.3);
        rst_n = 1'b1;
        #(vdd_lead);
        check(name, {code, mask, done, fail} === {RESET_CODE, 3'b000},
              $sformatf("outputs %b %b%b%b before vdd", code, mask, done, fail));
        ramp_supply(1'b0);
        wait_armed(1'b0, name);
        workload_on   = pulses_wanted;
        glitch_wanted = glitch;

        cycles       = 0;
        search_cycle = -limit;
        while (done !== 1'b1 && cycles < limit) begin
            if (latch_every_search ? search_cycle == latch_cycle : cycles == latch_cycle) begin
                check(name, mask === 1'b1 && done === 1'b0, "latch triggered outside the search");
                latches = latches + 1;
                fork trigger_latch(); join_none
            end
            @(posedge clk);
            cycles = cycles + 1;
        end

        check(name, done === 1'b1, $sformatf("done not set within %0d cycles of armed", limit));
        check(name, fail === expected_fail, $sformatf("fail %b, expected %b", fail, expected_fail));
        check(name, code === expected_code[4:0], $sformatf("code %0d, expected %0d", code, expected_code));
        check(name, mask === 1'b0, "mask still set");
        check(name, !mask_early, "mask rose before the guard was armed");
        check(name, !flag_unpowered, "trip flag high without vdd");
        check(name, (expected_fail && !every_search_fails) || logic_under_test.restarts == restarts,
              $sformatf("%0d restarts, expected %0d", logic_under_test.restarts, restarts));
        check(name, !latch_every_search || latches == MAX_RESTARTS + 1,
              $sformatf("%0d latches, expected one in each of %0d searches", latches,
                        MAX_RESTARTS + 1));
        check(name, !grow_wanted || !cut_in_search, "a cut during the search");
        check(name, !glitch_wanted, "no watch window for the glitch");
        if (latch_cycle >= 0) begin
            check(name, scr_latched && header_at_trigger >= 5.0,
                  $sformatf("no latch under load (%0.1f mA at the trigger)", header_at_trigger));
            check(name, stop_ns >= 0.0 && stop_ns <= STOP_MAX_NS,
                  "header current not below 1 mA within 1 us of the trigger");
        end

        // The result holds, and a good code rides the workload without a trip.
        // So does a fallback code two codes above the lowest clean one.
        late_trips = 0;
        counting   = !expected_fail || lowest + 2 <= expected_code;
        repeat (QUIET_CYCLES) @(posedge clk);
        counting = 1'b0;
        check(name, late_trips == 0, $sformatf("%0d trips in %0d workload cycles", late_trips, QUIET_CYCLES));
        check(name, code === expected_code[4:0] && done === 1'b1 && mask === 1'b0, "result not held");

        stop_text = "";
        if (latch_cycle >= 0)
            stop_text = $sformatf(", stop %0.1f ns", stop_ns);
        $display("%s %-24s pulse %5.1f mA load %5.1f mA lead %4.1f us: lowest clean %2d, code %2d fail %b in %0d cycles%s",
                 failures == errors_before ? "PASS" : "FAIL", name, pulse, load, vdd_lead / 1000.0,
                 lowest, code, fail, cycles, stop_text);
    endtask

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------

    initial begin
        rst_n       = 1'b0;
        core_on     = 1'b0;
        vdd         = 0.0;
        probe_vdd   = 0.0;
        probe_code  = RESET_CODE;
        pulse_ma    = 0.0;
        base_load_ma = 0.0;
        workload_ma = 0.0;
        workload_on = 1'b0;
        glitch_wanted = 1'b0;
        scr_trigger = 1'b0;
        counting    = 1'b0;
        late_trips  = 0;
        latch_every_search = 1'b0;
        grow_wanted = 1'b0;
        search_cycle = 0;

        // Normal search over the workload. The header current of a pulse
        // above about 55 mA reaches the coarse trip.
        for (real pulse = 16.0; pulse <= 48.0; pulse += 8.0)
            calibrate("search", pulse, LOAD_MA, 1'b1, 0.0, -1, 1'b0);

        // workload absent
        calibrate("no trip at any code", 40.0, LOAD_MA, 1'b0, 0.0, -1, 1'b0);

        // pulses above the coarse trip, and above every threshold
        calibrate("above the coarse trip", 72.0, LOAD_MA, 1'b1, 0.0, -1, 1'b0);
        calibrate("every code trips", 200.0, LOAD_MA, 1'b1, 0.0, -1, 1'b0);

        // vdd_core and reset ahead of vdd
        calibrate("vdd 3 us late", 40.0, LOAD_MA, 1'b1, 3000.0, -1, 1'b0);
        calibrate("vdd 7 us late", 40.0, LOAD_MA, 1'b1, 7000.0, -1, 1'b0);

        // latch early, midway and late in the search
        for (integer cycle = 50; cycle <= 190; cycle += 70)
            calibrate($sformatf("latch at cycle %0d", cycle), 40.0, LOAD_MA, 1'b1, 0.0, cycle, 1'b0);

        // spurious trip in the first watch, at code 16
        calibrate("glitch", 40.0, LOAD_MA, 1'b1, 0.0, -1, 1'b1);

        // a latch in every search, and a final trial that trips in every search
        latch_every_search = 1'b1;
        calibrate("latch in every search", 40.0, LOAD_MA, 1'b1, 0.0, 50, 1'b0);
        latch_every_search = 1'b0;
        grow_wanted = 1'b1;
        calibrate("final trial trips", 40.0, LOAD_MA, 1'b1, 0.0, -1, 1'b0);
        grow_wanted = 1'b0;

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures + unknown_outputs);
        $finish;
    end

endmodule

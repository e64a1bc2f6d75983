// -----------------------------------------------------------------------------
// calibration_tb.sv    self-checking testbench of the calibration logic
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module calibration_tb;

    // -------------------------------------------------------------------------
    // Timing and guard model constants
    // -------------------------------------------------------------------------

    localparam real CLOCK_PERIOD    = 100.0;
    localparam real PULSE_OFFSET    = 50.0;     // workload pulse after each rising edge
    localparam real TRIP_DELAY      = 40.0;     // pulse start to trip flag
    localparam real BASE_MA         = 12.0;     // threshold of code 0
    localparam real OFF_NOMINAL     = 1000.0;
    localparam real OFF_MAXIMUM     = 1400.0;
    localparam real COMPARATOR_FALL = 300.0;    // the one-shot times from the comparator fall
    localparam real TIME_LIMIT      = 30000.0;  // one search
    localparam real RECOVER_TIME    = 10000.0;  // bounded wait for armed after a latch
    localparam real TIMEOUT         = 150000.0;
    localparam real TRIP_LOW_FLOOR  = 200.0;    // two synchroniser cycles
    localparam int  LATE_ONSET      = 23;       // pulses, the latest that a watch still sees
    localparam real RELEASE_TIME    = 1500.0;   // soft release after the power-up hold or a cut
    localparam real COARSE_DELAY    = 50.0;     // latch start to coarse trip
    localparam real CUT_LIMIT       = 1000.0;   // latch start to header cut
    localparam int  EARLY_CYCLE     = 5;        // latch start in the settle
    localparam int  LATE_CYCLE      = 22;       // latch start in a watch, or in the settle of a trip
    localparam int  CHECK_TRIAL     = 5;        // trials 0 to 4 search, then check and final
    localparam int  FINAL_TRIAL     = 6;
    localparam int  SETTLE_CYCLES   = 16;       // least settle at a code before mask falls

    localparam logic [4:0] RESET_CODE    = 5'd10;
    localparam logic [4:0] FALLBACK_CODE = 5'd10;

    `include "calibration_expect.svh"

    // -------------------------------------------------------------------------
    // Device under test
    // -------------------------------------------------------------------------

    logic       clk = 1'b0;
    logic       rst_n;
    logic       trip;
    logic       armed;
    logic [7:0] outputs;
    logic [4:0] code;
    logic       mask, done, fail;

    calibration_cosim dut (
        .in  ({clk, rst_n, trip, armed}),
        .out (outputs)
    );

    assign code = outputs[7:3];
    assign mask = outputs[2];
    assign done = outputs[1];
    assign fail = outputs[0];

    always #(CLOCK_PERIOD / 2.0) clk = ~clk;

    // -------------------------------------------------------------------------
    // Behavioural guard
    // -------------------------------------------------------------------------

    // Each workload pulse is compared with the threshold of the code in force.
    // A trip holds the flag for the off-time and every later trip restarts it.
    real    peak_ma;
    real    step_ma;
    real    off_time;
    real    late_extra_ma;
    integer onset_pulses;
    integer pulses_at_code;
    logic   workload_on;
    logic   stale_trips;
    integer trip_event;
    integer case_number;
    real    last_trip_fall;
    logic   vdd_up;
    real    vdd_lead;
    logic   flag_without_vdd;

    // The header opens when a trip finds mask low or a coarse event latched.
    // armed falls with it and rises once the soft release after the flag's
    // fall is over. A coarse event stays latched until then, so mask has no
    // effect meanwhile.
    logic   header_on;
    logic   coarse_event;
    logic   armed_stuck;
    integer cut_number;

    // scheduled latch events and spurious trips, by search and trial
    integer latch_trial;
    integer latch_cycle;
    logic   latch_every_search;
    integer glitch_trial;
    logic   glitch_every_search;
    logic   start_trip;
    real    latch_time;
    logic   latch_pending;
    real    worst_cut;

    function automatic real threshold_ma(input logic [4:0] value);
        return BASE_MA + value * step_ma;
    endfunction

    function automatic real present_peak_ma();
        return dut.core.final_trial ? peak_ma + late_extra_ma : peak_ma;
    endfunction

    task automatic release_header(input integer cut_id, input integer owner);
        wait (trip === 1'b0);
        #(RELEASE_TIME);
        if (owner == case_number && cut_id == cut_number && !armed_stuck) begin
            header_on    = 1'b1;
            coarse_event = 1'b0;
            armed        = 1'b1;
        end
    endtask

    task automatic cut_header(input integer owner);
        cut_number = cut_number + 1;
        header_on  = 1'b0;
        armed      = 1'b0;
        if (latch_pending) begin
            latch_pending = 1'b0;
            if ($realtime - latch_time > worst_cut)
                worst_cut = $realtime - latch_time;
        end
        fork release_header(cut_number, owner); join_none
    endtask

    task automatic fire_trip(input real delay, input real hold, input integer owner);
        integer event_id;
        trip_event = trip_event + 1;
        event_id   = trip_event;
        #(delay);
        if (owner == case_number) begin
            trip = 1'b1;
            if (!mask || coarse_event)
                cut_header(owner);
            #(hold);
            if (owner == case_number && event_id == trip_event) begin
                trip           = 1'b0;
                last_trip_fall = $realtime;
            end
        end
    endtask

    // The latched SCR draws far more than any workload, so the coarse trip
    // answers whatever the code, and the cut empties the domain and ends it.
    task automatic start_latch(input integer owner);
        latch_time    = $realtime;
        latch_pending = 1'b1;
        #(COARSE_DELAY);
        if (owner == case_number) begin
            coarse_event = 1'b1;
            fork fire_trip(0.0, off_time, owner); join_none
        end
    endtask

    // The stale trip is forced on the pulse of a decision cycle, which is the
    // last pulse before the code changes. A clean final trial keeps its code.
    // It holds for the slowest comparator fall plus the longest off-time, which
    // outlasts the sixteen-cycle settle.
    logic code_changes_next;

    assign code_changes_next = dut.core.state == dut.core.DECIDE
                               && !(dut.core.final_trial && !dut.core.tripped);

    // A marginal code can need a few pulses before it trips, which onset_pulses
    // models by ignoring the first pulses after each code change.
    always @(code or posedge rst_n) pulses_at_code = 0;

    // The boot workload runs under the calibration's mask. Pulses above the
    // reset-code threshold would otherwise keep the guard cutting.
    logic mask_risen;

    always @(posedge mask) mask_risen = 1'b1;

    always @(posedge clk) begin
        #(PULSE_OFFSET);
        pulses_at_code = pulses_at_code + 1;
        if (rst_n === 1'b1 && vdd_up && header_on && mask_risen) begin
            if (stale_trips && code_changes_next)
                fork fire_trip(TRIP_DELAY, COMPARATOR_FALL + OFF_MAXIMUM, case_number); join_none
            else if (workload_on && pulses_at_code > onset_pulses
                     && present_peak_ma() > threshold_ma(code))
                fork fire_trip(TRIP_DELAY, off_time, case_number); join_none
        end
    end

    // -------------------------------------------------------------------------
    // Search tracking and scheduled events
    // -------------------------------------------------------------------------

    // Read at the falling edge, half a cycle after the logic has moved.
    integer search_index;
    integer trial_index;
    integer trial_cycle;
    integer watch_cycle;
    logic [2:0] last_state;
    logic [7:0] states_entered = 8'd0;
    logic [7:0] states_left    = 8'd0;

    always @(negedge clk) begin
        if (rst_n === 1'b1) begin
            if (dut.core.state != last_state) begin
                states_entered[dut.core.state] = 1'b1;
                states_left[last_state]        = 1'b1;
                if (dut.core.state == dut.core.START) begin
                    search_index = search_index + 1;
                    trial_index  = -1;
                end
                if (dut.core.state == dut.core.SETTLE) begin
                    trial_index = trial_index + 1;
                    trial_cycle = 0;
                end
                if (dut.core.state == dut.core.WATCH)
                    watch_cycle = 0;
            end
            last_state = dut.core.state;

            if (start_trip && search_index == 1 && dut.core.state == dut.core.START)
                fork fire_trip(TRIP_DELAY, off_time, case_number); join_none

            if (dut.core.state == dut.core.SETTLE || dut.core.state == dut.core.WATCH) begin
                if (trial_index == latch_trial && (latch_every_search || search_index == 1)
                        && trial_cycle == latch_cycle)
                    fork start_latch(case_number); join_none
                if (trial_index == glitch_trial && (glitch_every_search || search_index == 1)
                        && dut.core.state == dut.core.WATCH && watch_cycle == 0)
                    fork fire_trip(TRIP_DELAY, off_time, case_number); join_none
                trial_cycle = trial_cycle + 1;
                if (dut.core.state == dut.core.WATCH)
                    watch_cycle = watch_cycle + 1;
            end
        end
    end

    // Whether a spurious trip in a trial costs a search: it does in a clean
    // search trial and in the final trial, and it cannot in a trial that
    // trips anyway. A search that ends at code 31 has no check or final trial.
    function automatic logic glitch_restarts(input integer trial, input integer lowest);
        integer kept, value;
        kept = 0;
        for (integer bit_index = 4; bit_index >= 0; bit_index--) begin
            value = kept | (1 << bit_index);
            if (4 - bit_index == trial)
                return value >= lowest;
            if (value < lowest)
                kept = value;
        end
        return trial == FINAL_TRIAL && lowest != 32;
    endfunction

    // -------------------------------------------------------------------------
    // Monitors
    // -------------------------------------------------------------------------

    integer failures        = 0;
    integer unknown_outputs = 0;
    logic   mask_fall_seen;
    logic   mask_fall_busy;
    logic   mask_fall_unsettled;
    real    last_code_change;

    // A code lower than the one before can trip on a workload that the quiet
    // trip flag has not seen yet, so mask must stay up for a settle at the
    // code in force.
    always @(code) last_code_change = $realtime;

    // every output bit at every clock edge, reset included
    always @(posedge clk or negedge clk) begin
        if ($isunknown(outputs)) begin
            foreach (outputs[index])
                if ($isunknown(outputs[index]))
                    unknown_outputs = unknown_outputs + 1;
            $display("FAIL unknown output %b at %0t", outputs, $time);
        end
    end

    // A trip inside the armed synchroniser's two cycles can take armed low
    // again by the time mask rises, so the check is against any armed flag
    // seen since vdd.
    logic mask_before_armed;
    logic armed_seen;

    always @(posedge armed) armed_seen = 1'b1;

    always @(posedge mask)
        if (!armed_seen)
            mask_before_armed = 1'b1;

    always @(negedge mask) begin
        if (rst_n === 1'b1) begin
            mask_fall_seen = 1'b1;
            if (trip || $realtime - last_trip_fall < TRIP_LOW_FLOOR)
                mask_fall_busy = 1'b1;
            if ($realtime - last_code_change < SETTLE_CYCLES * CLOCK_PERIOD)
                mask_fall_unsettled = 1'b1;
        end
    end

    // -------------------------------------------------------------------------
    // Expected result
    // -------------------------------------------------------------------------

    // done rises at every exit, and fail marks the failed ones

    function automatic integer lowest_clean_code();
        for (integer value = 0; value < 32; value++)
            if (!(workload_on && peak_ma > threshold_ma(value[4:0])))
                return value;
        return 32;
    endfunction

    // -------------------------------------------------------------------------
    // One calibration
    // -------------------------------------------------------------------------

    real worst_time [1:3] = '{0.0, 0.0, 0.0};

    task automatic check(input string name, input logic condition, input string detail);
        if (!condition) begin
            failures = failures + 1;
            $display("FAIL %s: %s", name, detail);
        end
    endtask

    task automatic start_reset();
        case_number    = case_number + 1;
        trip           = 1'b0;
        armed          = 1'b1;
        vdd_up         = 1'b1;
        header_on      = 1'b1;
        coarse_event   = 1'b0;
        mask_risen     = 1'b0;
        latch_pending  = 1'b0;
        worst_cut      = 0.0;
        search_index   = 0;
        trial_index    = -1;
        trial_cycle    = 0;
        watch_cycle    = 0;
        last_trip_fall = -1.0e9;
        rst_n          = 1'b0;
        #1;
        check("reset pattern", outputs === {RESET_CODE, 3'b000},
              $sformatf("outputs %b during reset", outputs));
        repeat (5) @(posedge clk);
        check("reset hold", outputs === {RESET_CODE, 3'b000},
              $sformatf("outputs %b after five reset cycles", outputs));
        last_state = dut.core.state;
        states_entered[last_state] = 1'b1;
        #30;
    endtask

    task automatic calibrate(
        input string  name,
        input real    peak,
        input real    step,
        input real    hold,
        input logic   workload,
        input logic   stale,
        input real    late_extra,
        input integer onset,
        input integer expected_code,
        input logic   expected_fail,
        input integer searches
    );
        real    start_time, elapsed, limit;
        integer errors_before;
        logic   busy_allowed;

        peak_ma        = peak;
        step_ma        = step;
        off_time       = hold;
        workload_on    = workload;
        stale_trips    = stale;
        late_extra_ma  = late_extra;
        onset_pulses   = onset;
        mask_fall_seen = 1'b0;
        mask_fall_busy = 1'b0;
        mask_fall_unsettled = 1'b0;
        mask_before_armed = 1'b0;
        errors_before  = failures;

        start_reset();
        armed_seen = 1'b1;
        rst_n = 1'b1;
        if (vdd_lead > 0.0)
            power_up_late();
        start_time = $realtime;

        fork
            wait (done === 1'b1);
            #(TIMEOUT);
        join_any
        disable fork;
        elapsed = $realtime - start_time;
        limit   = searches * TIME_LIMIT + (searches - 1) * RECOVER_TIME;

        // A fallback code that trips on every pulse never lets the one-shot
        // idle, so only that exit may unmask while the trip flag is high.
        busy_allowed = expected_fail && expected_code == FALLBACK_CODE && workload
                       && present_peak_ma() > threshold_ma(FALLBACK_CODE);

        check(name, done === 1'b1, "done never rose");
        check(name, fail === expected_fail,
              $sformatf("fail %b, expected %b", fail, expected_fail));
        check(name, code === expected_code[4:0],
              $sformatf("code %0d, expected %0d", code, expected_code));
        check(name, mask === 1'b0, "mask still set");
        check(name, mask_fall_seen || (expected_fail && !workload), "mask never rose and fell");
        check(name, !mask_fall_busy || busy_allowed, "mask fell while the one-shot ran");
        check(name, !mask_fall_unsettled, "mask fell before a settle at the code in force");
        check(name, !mask_before_armed, "mask rose before the guard was armed");
        check(name, search_index == searches,
              $sformatf("%0d searches, expected %0d", search_index, searches));
        check(name, !latch_pending, "latch never cut");
        check(name, worst_cut <= CUT_LIMIT,
              $sformatf("header cut %0.0f ns after the latch began", worst_cut));
        check(name, elapsed <= limit,
              $sformatf("calibration took %0.1f us against %0.1f us", elapsed / 1000.0,
                        limit / 1000.0));
        if (searches >= 1 && searches <= 3 && elapsed > worst_time[searches])
            worst_time[searches] = elapsed;

        repeat (20) @(posedge clk);
        check(name, code === expected_code[4:0] && done === 1'b1 && mask === 1'b0,
              "result not held");

        $display("%s %-31s peak %5.2f mA step %4.2f mA off %4.0f ns onset %2d: code %2d fail %b searches %0d in %5.1f us",
                 failures == errors_before ? "PASS" : "FAIL", name, peak, step, hold, onset,
                 code, fail, search_index, elapsed / 1000.0);
    endtask

    // vdd_core and reset ahead of vdd. Without vdd the guard is not armed and
    // its flag reads flag_without_vdd. When vdd comes up the one-shot holds the
    // header off for the off-time and the release, and the flag shows it.
    task automatic power_up_late();
        armed      = 1'b0;
        armed_seen = 1'b0;
        vdd_up     = 1'b0;
        trip       = flag_without_vdd;
        #(vdd_lead);
        check("power-up order", outputs === {RESET_CODE, 3'b000},
              $sformatf("outputs %b before vdd", outputs));
        vdd_up = 1'b1;
        trip   = 1'b1;
        #(OFF_NOMINAL + RELEASE_TIME);
        check("power-up order", outputs === {RESET_CODE, 3'b000},
              $sformatf("outputs %b during the power-up hold", outputs));
        trip           = 1'b0;
        last_trip_fall = $realtime;
        #(CLOCK_PERIOD);
        armed = 1'b1;
    endtask

    task automatic calibrate_search(input string name, input real peak, input real step,
                                    input real hold, input logic stale, input integer onset);
        integer lowest, expected_code;
        logic   expected_fail;

        peak_ma     = peak;
        step_ma     = step;
        workload_on = 1'b1;
        lowest      = lowest_clean_code();

        expected_result(lowest, expected_code, expected_fail);

        calibrate(name, peak, step, hold, 1'b1, stale, 0.0, onset, expected_code, expected_fail, 1);
    endtask

    // A latch in one search costs one restart, and a latch in every search
    // ends with fail set and the fallback code.
    task automatic calibrate_latch(input string name, input real peak, input real step,
                                   input integer trial, input integer cycle,
                                   input logic every_search);
        integer lowest, expected_code;
        logic   expected_fail;

        peak_ma     = peak;
        step_ma     = step;
        workload_on = 1'b1;
        lowest      = lowest_clean_code();
        expected_result(lowest, expected_code, expected_fail);
        if (every_search) begin
            expected_code = FALLBACK_CODE;
            expected_fail = 1'b1;
        end

        latch_trial        = trial;
        latch_cycle        = cycle;
        latch_every_search = every_search;
        calibrate(name, peak, step, OFF_NOMINAL, 1'b1, 1'b0, 0.0, 0, expected_code,
                  expected_fail, every_search ? 3 : 2);
        latch_trial        = -1;
        latch_every_search = 1'b0;
    endtask

    // A spurious trip in a trial that trips anyway changes nothing. In a clean
    // trial it costs one restart, and in every search it ends with fail set.
    task automatic calibrate_glitch(input string name, input real peak, input real step,
                                    input integer trial, input logic every_search);
        integer lowest, expected_code, searches;
        logic   expected_fail;

        peak_ma     = peak;
        step_ma     = step;
        workload_on = 1'b1;
        lowest      = lowest_clean_code();
        expected_result(lowest, expected_code, expected_fail);
        searches = !glitch_restarts(trial, lowest) ? 1 : every_search ? 3 : 2;
        if (searches == 3) begin
            expected_code = FALLBACK_CODE;
            expected_fail = 1'b1;
        end

        glitch_trial        = trial;
        glitch_every_search = every_search;
        calibrate(name, peak, step, OFF_NOMINAL, 1'b1, 1'b0, 0.0, 0, expected_code,
                  expected_fail, searches);
        glitch_trial        = -1;
        glitch_every_search = 1'b0;
    endtask

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------

    real steps [3] = '{1.07, 1.39, 1.98};

    initial begin
        case_number  = 0;
        trip_event   = 0;
        cut_number   = 0;
        onset_pulses = 0;
        trip         = 1'b0;
        armed        = 1'b1;
        vdd_up       = 1'b1;
        vdd_lead     = 0.0;
        flag_without_vdd = 1'b0;
        armed_stuck  = 1'b0;
        latch_trial  = -1;
        latch_cycle    = 0;
        latch_every_search = 1'b0;
        glitch_trial = -1;
        glitch_every_search = 1'b0;
        start_trip   = 1'b0;
        latch_time   = 0.0;
        last_state   = 3'd0;
        rst_n        = 1'b0;

        // normal search over workload and step
        foreach (steps[index])
            for (real peak = 12.31; peak < 80.0; peak += 0.83)
                calibrate_search("search", peak, steps[index], OFF_NOMINAL, 1'b0, 0);

        for (real peak = 20.17; peak < 30.0; peak += 1.1)
            calibrate_search("search long off-time", peak, 1.39, OFF_MAXIMUM, 1'b0, 0);

        // workload absent
        foreach (steps[index])
            calibrate("no trip at any code", 24.0, steps[index], OFF_NOMINAL, 1'b0, 1'b0,
                      0.0, 0, FALLBACK_CODE, 1'b1, 1);

        // workload above every threshold
        foreach (steps[index])
            calibrate("every code trips", 90.0, steps[index], OFF_NOMINAL, 1'b1, 1'b0,
                      0.0, 0, FALLBACK_CODE, 1'b1, 1);
        calibrate("every code trips long off-time", 90.0, 1.39, OFF_MAXIMUM, 1'b1, 1'b0,
                  0.0, 0, FALLBACK_CODE, 1'b1, 1);

        // Final trial trips after the workload grows. It does so in every
        // search, so the third search ends with fail set.
        calibrate("final trial trips", 24.0, 1.39, OFF_NOMINAL, 1'b1, 1'b0, 10.0, 0,
                  FALLBACK_CODE, 1'b1, 3);
        calibrate("final trial trips long off-time", 24.0, 1.98, OFF_MAXIMUM, 1'b1, 1'b0,
                  10.0, 0, FALLBACK_CODE, 1'b1, 3);

        // trip that needs several pulses at a code
        foreach (steps[index])
            for (real peak = 15.13; peak < 50.0; peak += 3.7)
                calibrate_search("late onset", peak, steps[index], OFF_NOMINAL, 1'b0,
                                 LATE_ONSET);

        // stale trip before each code change
        foreach (steps[index])
            for (real peak = 14.05; peak < 60.0; peak += 2.9)
                calibrate_search("stale trip at maximum off-time", peak, steps[index],
                                 OFF_MAXIMUM, 1'b1, 0);

        // vdd_core and reset ahead of vdd
        foreach (steps[index]) begin
            vdd_lead = 3000.0;
            calibrate_search("vdd 3 us late", 24.0, steps[index], OFF_NOMINAL, 1'b0, 0);
            vdd_lead = 7000.0;
            calibrate_search("vdd 7 us late", 24.0, steps[index], OFF_NOMINAL, 1'b0, 0);
            flag_without_vdd = 1'b1;
            calibrate_search("vdd 7 us late, flag high", 24.0, steps[index], OFF_MAXIMUM,
                             1'b1, 0);
            flag_without_vdd = 1'b0;
        end
        vdd_lead = 0.0;

        // latch that begins early and late in each trial
        foreach (steps[index])
            for (integer trial = 0; trial <= FINAL_TRIAL; trial++) begin
                calibrate_latch($sformatf("latch early in trial %0d", trial),
                                18.5 + 3.0 * trial, steps[index], trial, EARLY_CYCLE, 1'b0);
                calibrate_latch($sformatf("latch late in trial %0d", trial),
                                18.5 + 3.0 * trial, steps[index], trial, LATE_CYCLE, 1'b0);
            end

        // latch in every search
        foreach (steps[index])
            calibrate_latch("latch in every search", 24.0, steps[index], 2, EARLY_CYCLE, 1'b1);

        // Latch cut, but armed never returns. The bounded wait ends the search.
        armed_stuck = 1'b1;
        latch_trial = 2;
        latch_cycle = EARLY_CYCLE;
        foreach (steps[index])
            calibrate("armed never returns", 24.0, steps[index], OFF_NOMINAL, 1'b1, 1'b0,
                      0.0, 0, FALLBACK_CODE, 1'b1, 1);
        armed_stuck = 1'b0;
        latch_trial = -1;

        // spurious trip in the watch of each trial
        foreach (steps[index])
            for (integer trial = 0; trial <= FINAL_TRIAL; trial++)
                for (real peak = 16.41; peak < 50.0; peak += 6.7)
                    calibrate_glitch($sformatf("spurious trip in trial %0d", trial),
                                     peak, steps[index], trial, 1'b0);

        // spurious trip in every search, in the first trial and in the final one
        foreach (steps[index]) begin
            calibrate_glitch("spurious trip in every search", 20.0, steps[index], 0, 1'b1);
            calibrate_glitch("spurious trip in every search", 24.0, steps[index],
                             FINAL_TRIAL, 1'b1);
        end

        // unmasked trip while mask is about to rise
        start_trip = 1'b1;
        foreach (steps[index])
            calibrate_latch("trip before mask", 24.0, steps[index], -1, 0, 1'b0);
        start_trip = 1'b0;

        // reset in the middle of a search
        peak_ma       = 24.0;
        step_ma       = 1.39;
        off_time      = OFF_NOMINAL;
        late_extra_ma = 0.0;
        onset_pulses  = 0;
        workload_on   = 1'b1;
        stale_trips   = 1'b0;
        start_reset();
        rst_n = 1'b1;
        #7333;
        rst_n = 1'b0;
        #1;
        check("reset during search", outputs === {RESET_CODE, 3'b000},
              $sformatf("outputs %b one nanosecond into reset", outputs));
        $display("%s reset during search", outputs === {RESET_CODE, 3'b000} ? "PASS" : "FAIL");
        calibrate_search("search after reset", 24.0, 1.39, OFF_NOMINAL, 1'b0, 0);

        // summary
        check("calibration time", worst_time[1] <= TIME_LIMIT, "limit exceeded");
        $display("%s worst calibration time %0.1f us against %0.1f us",
                 worst_time[1] <= TIME_LIMIT ? "PASS" : "FAIL", worst_time[1] / 1000.0,
                 TIME_LIMIT / 1000.0);
        $display("worst calibration time with one restart %0.1f us, with two %0.1f us",
                 worst_time[2] / 1000.0, worst_time[3] / 1000.0);
        check("state coverage", states_entered == 8'hff && states_left == 8'h7f,
              $sformatf("states entered %b, left %b", states_entered, states_left));
        $display("%s every state entered, every state but the last left",
                 states_entered == 8'hff && states_left == 8'h7f ? "PASS" : "FAIL");
        check("reset test", unknown_outputs == 0, "unknown outputs seen");
        $display("%s reset test, outputs checked at every clock edge",
                 unknown_outputs == 0 ? "PASS" : "FAIL");

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        if (failures > 0)
            $fatal(1, "calibration testbench failed");
        $finish;
    end

endmodule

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
    localparam real    SUPPLY        = 3.3;
    localparam real    SUPPLY_RAMP   = 2000.0;    // 0 to 3.3 V
    localparam real    LOAD_MA       = 10.0;
    localparam integer DONE_CYCLES   = 220;       // 22 us from armed
    localparam integer ARMED_CYCLES  = 200;       // 20 us from vdd
    localparam integer QUIET_CYCLES  = 100;       // workload cycles after calibration
    localparam integer PROBE_SETTLE  = 40;        // cycles before a reference watch
    localparam integer PROBE_WATCH   = 10;        // cycles of a reference watch

    localparam logic [4:0] RESET_CODE = 5'd16;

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

    always #(CLOCK_PERIOD / 2.0) clk = ~clk;

    // the 40 mA boot pulses, 20 ns every 100 ns
    always @(posedge clk) begin
        #(PULSE_OFFSET);
        if (workload_on) begin
            workload_ma = pulse_ma;
            #(PULSE_WIDTH);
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
        .scr_trigger (1'b0),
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

    task automatic calibrate(input string name, input real pulse, input real load,
                             input logic pulses, input real vdd_lead);
        integer lowest, expected_code, errors_before, cycles;
        logic   expected_fail;

        errors_before = failures;
        pulse_ma      = pulse;
        load_ma       = load;
        pulses_wanted = pulses;
        workload_on   = 1'b0;

        // reference search, with the logic in reset and vdd down
        rst_n   = 1'b0;
        core_on = 1'b0;
        vdd     = 0.0;
        find_lowest_clean(lowest);
        expected_result(lowest, expected_code, expected_fail);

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
        workload_on = pulses_wanted;

        cycles = 0;
        while (done !== 1'b1 && cycles < DONE_CYCLES) begin
            @(posedge clk);
            cycles = cycles + 1;
        end

        check(name, done === 1'b1, $sformatf("done not set within %0d cycles of armed", DONE_CYCLES));
        check(name, fail === expected_fail, $sformatf("fail %b, expected %b", fail, expected_fail));
        check(name, code === expected_code[4:0], $sformatf("code %0d, expected %0d", code, expected_code));
        check(name, mask === 1'b0, "mask still set");
        check(name, !mask_early, "mask rose before the guard was armed");
        check(name, !flag_unpowered, "trip flag high without vdd");

        // the result holds, and a good code rides the workload without a trip
        late_trips = 0;
        counting   = !expected_fail;
        repeat (QUIET_CYCLES) @(posedge clk);
        counting = 1'b0;
        check(name, late_trips == 0, $sformatf("%0d trips in %0d workload cycles", late_trips, QUIET_CYCLES));
        check(name, code === expected_code[4:0] && done === 1'b1 && mask === 1'b0, "result not held");

        $display("%s %-24s pulse %5.1f mA load %5.1f mA lead %4.1f us: lowest clean %2d, code %2d fail %b in %0d cycles",
                 failures == errors_before ? "PASS" : "FAIL", name, pulse, load, vdd_lead / 1000.0,
                 lowest, code, fail, cycles);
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
        load_ma     = 0.0;
        workload_ma = 0.0;
        workload_on = 1'b0;
        counting    = 1'b0;
        late_trips  = 0;

        // normal search over the workload
        for (real pulse = 16.0; pulse <= 72.0; pulse += 8.0)
            calibrate("search", pulse, LOAD_MA, 1'b1, 0.0);

        // workload absent
        calibrate("no trip at any code", 40.0, LOAD_MA, 1'b0, 0.0);

        // pulses above every threshold
        calibrate("every code trips", 200.0, LOAD_MA, 1'b1, 0.0);

        // vdd_core and reset ahead of vdd
        calibrate("vdd 3 us late", 40.0, LOAD_MA, 1'b1, 3000.0);
        calibrate("vdd 7 us late", 40.0, LOAD_MA, 1'b1, 7000.0);

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures + unknown_outputs);
        $finish;
    end

endmodule

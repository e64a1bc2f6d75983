// -----------------------------------------------------------------------------
// calibration.sv    boot calibration of the latch-up threshold
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module calibration (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       trip,
    input  logic       armed,
    output logic [4:0] code,
    output logic       mask,
    output logic       done,
    output logic       fail
);

    // -------------------------------------------------------------------------
    // Constants
    // -------------------------------------------------------------------------

    localparam logic [4:0] RESET_CODE    = 5'd10;
    localparam logic [4:0] FALLBACK_CODE = 5'd10;
    localparam logic [4:0] FIRST_TRIAL   = 5'd16;
    localparam logic [4:0] MAX_CODE      = 5'd31;
    localparam logic [6:0] SETTLE_MIN    = 7'd16;
    localparam logic [6:0] SETTLE_LIMIT  = 7'd30;
    localparam logic [6:0] RECOVER_LIMIT = 7'd100;
    localparam logic [2:0] QUIET_CYCLES  = 3'd4;
    localparam logic [6:0] WATCH_CYCLES  = 7'd10;
    localparam logic [5:0] MARGIN        = 6'd2;
    localparam logic [1:0] MAX_RESTARTS  = 2'd2;

    typedef enum logic [2:0] {
        WAIT_ARMED,
        START,
        SETTLE,
        WATCH,
        DECIDE,
        RECOVER,
        RELEASE,
        FINISHED
    } state_t;

    // -------------------------------------------------------------------------
    // Reset synchroniser
    // -------------------------------------------------------------------------

    // Asserted at once, released on the second clock edge, so the first state
    // change never races the bench's reset edge.
    logic reset_meta, reset_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta <= 1'b0;
            reset_sync <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_sync <= reset_meta;
        end
    end

    // -------------------------------------------------------------------------
    // Trip synchroniser and quiet counter
    // -------------------------------------------------------------------------

    logic       trip_meta, trip_sync;
    logic [2:0] quiet;
    logic       quiet_done;

    always_ff @(posedge clk or negedge reset_sync) begin
        if (!reset_sync) begin
            trip_meta <= 1'b0;
            trip_sync <= 1'b0;
            quiet     <= 3'd0;
        end else begin
            trip_meta <= trip;
            trip_sync <= trip_meta;
            if (trip_sync)
                quiet <= 3'd0;
            else if (quiet != QUIET_CYCLES)
                quiet <= quiet + 3'd1;
        end
    end

    // quiet counts low samples up to the last edge, so this edge makes four
    // when it is one short and trip_sync is still low
    assign quiet_done = !trip_sync && (quiet >= QUIET_CYCLES - 3'd1);

    // -------------------------------------------------------------------------
    // Armed synchroniser
    // -------------------------------------------------------------------------

    logic armed_meta, armed_sync;

    always_ff @(posedge clk or negedge reset_sync) begin
        if (!reset_sync) begin
            armed_meta <= 1'b0;
            armed_sync <= 1'b0;
        end else begin
            armed_meta <= armed;
            armed_sync <= armed_meta;
        end
    end

    // -------------------------------------------------------------------------
    // Search state
    // -------------------------------------------------------------------------

    state_t     state;
    logic [6:0] count;
    logic [2:0] bit_index;
    logic [4:0] kept;
    logic [1:0] restarts;
    logic       any_trip;
    logic       check_trial;
    logic       final_trial;
    logic       tripped;
    logic       failed;

    // Successive approximation for the highest code that trips: a trial sets
    // the bit under test on top of the bits kept so far and keeps it when the
    // trial trips. After five trials kept + 1 is the lowest clean code. When
    // no trial trips at all, codes 1, 2, 4, 8 and 16 were clean and the
    // workload is taken as absent.
    logic [4:0] bit_mask;
    logic [4:0] kept_next;
    logic [5:0] result_wide;
    logic [4:0] result;

    assign bit_mask    = 5'd1 << bit_index;
    assign kept_next   = tripped ? (kept | bit_mask) : kept;
    assign result_wide = {1'b0, kept} + 6'd1 + MARGIN;
    assign result      = result_wide[5] ? MAX_CODE : result_wide[4:0];

    // With mask high the header opens only on a coarse event, and that
    // takes armed low. The trial is void and the search starts again.
    logic searching, latch_cut, search_again;

    assign searching    = state == SETTLE || state == WATCH || state == DECIDE;
    assign latch_cut    = searching && !armed_sync;
    assign search_again = (check_trial && !tripped) || (final_trial && tripped);

    always_ff @(posedge clk or negedge reset_sync) begin
        if (!reset_sync) begin
            state       <= WAIT_ARMED;
            count       <= 7'd0;
            bit_index   <= 3'd4;
            kept        <= 5'd0;
            restarts    <= 2'd0;
            any_trip    <= 1'b0;
            check_trial <= 1'b0;
            final_trial <= 1'b0;
            tripped     <= 1'b0;
            failed      <= 1'b0;
            code        <= RESET_CODE;
            mask        <= 1'b0;
            done        <= 1'b0;
            fail        <= 1'b0;
        end else if (latch_cut) begin
            // code 31, so that the workload cannot cut the soft release again
            code    <= MAX_CODE;
            count   <= 7'd0;
            tripped <= 1'b0;
            state   <= RECOVER;
        end else begin
            case (state)

                // The search waits for the guard's armed flag, because the
                // one-shot holds the header off while vdd comes up and a
                // trial would read that hold as a trip.
                WAIT_ARMED: begin
                    if (armed_sync)
                        state <= START;
                end

                // search from the top bit, after reset or a restart
                START: begin
                    mask        <= 1'b1;
                    code        <= FIRST_TRIAL;
                    count       <= 7'd0;
                    bit_index   <= 3'd4;
                    kept        <= 5'd0;
                    any_trip    <= 1'b0;
                    check_trial <= 1'b0;
                    final_trial <= 1'b0;
                    tripped     <= 1'b0;
                    state       <= SETTLE;
                end

                // settle for at least SETTLE_MIN cycles and a quiet trip
                SETTLE: begin
                    if (count + 7'd1 == SETTLE_LIMIT) begin
                        tripped <= 1'b1;
                        state   <= DECIDE;
                    end else if (count + 7'd1 >= SETTLE_MIN && quiet_done) begin
                        count <= 7'd0;
                        state <= WATCH;
                    end else begin
                        count <= count + 7'd1;
                    end
                end

                // The watch ends on the first trip, because the outcome is
                // then known and the time saved keeps the worst case short.
                WATCH: begin
                    if (trip_sync) begin
                        tripped <= 1'b1;
                        state   <= DECIDE;
                    end else if (count + 7'd1 == WATCH_CYCLES) begin
                        state <= DECIDE;
                    end else begin
                        count <= count + 7'd1;
                    end
                end

                // A single spurious trip can only add a kept bit, and the
                // code kept then no longer trips. The check trial repeats the
                // highest code that tripped, and a clean check or a tripping
                // final trial starts the search again.
                DECIDE: begin
                    count   <= 7'd0;
                    tripped <= 1'b0;
                    if (search_again) begin
                        if (restarts == MAX_RESTARTS) begin
                            failed <= 1'b1;
                            code   <= FALLBACK_CODE;
                            state  <= RELEASE;
                        end else begin
                            restarts <= restarts + 2'd1;
                            state    <= START;
                        end
                    end else if (final_trial) begin
                        state <= RELEASE;
                    end else if (check_trial) begin
                        check_trial <= 1'b0;
                        final_trial <= 1'b1;
                        code        <= result;
                        state       <= SETTLE;
                    end else begin
                        kept     <= kept_next;
                        any_trip <= any_trip | tripped;
                        if (bit_index != 3'd0) begin
                            bit_index <= bit_index - 3'd1;
                            code      <= kept_next | (bit_mask >> 1);
                            state     <= SETTLE;
                        end else if (!(any_trip | tripped) || kept_next == MAX_CODE) begin
                            failed <= 1'b1;
                            code   <= FALLBACK_CODE;
                            state  <= RELEASE;
                        end else begin
                            check_trial <= 1'b1;
                            code        <= kept_next;
                            state       <= SETTLE;
                        end
                    end
                end

                // wait for the soft release after a latch, then search again
                RECOVER: begin
                    if (armed_sync && quiet_done) begin
                        count <= 7'd0;
                        if (restarts == MAX_RESTARTS) begin
                            failed <= 1'b1;
                            code   <= FALLBACK_CODE;
                            state  <= RELEASE;
                        end else begin
                            restarts <= restarts + 2'd1;
                            state    <= START;
                        end
                    end else if (count + 7'd1 == RECOVER_LIMIT) begin
                        count  <= 7'd0;
                        failed <= 1'b1;
                        code   <= FALLBACK_CODE;
                        state  <= RELEASE;
                    end else begin
                        count <= count + 7'd1;
                    end
                end

                // Mask falls only while the one-shot is idle. A failure exit
                // can lower the code, and the quiet count has not yet seen the
                // workload against it, so that exit settles like a trial
                // first. A fallback code that trips on every pulse never lets
                // the one-shot idle, so the wait is bounded like a settle and
                // the guard is armed regardless.
                RELEASE: begin
                    if ((quiet_done && (!failed || count + 7'd1 >= SETTLE_MIN))
                            || count + 7'd1 == SETTLE_LIMIT) begin
                        mask  <= 1'b0;
                        done  <= 1'b1;
                        fail  <= failed;
                        state <= FINISHED;
                    end else begin
                        count <= count + 7'd1;
                    end
                end

                FINISHED: ;
            endcase
        end
    end

endmodule

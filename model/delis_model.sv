// -----------------------------------------------------------------------------
// delis_model.sv    real-number model of the latch-up guard
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

// The defaults are the figures that model/run.py extracted from the block decks
// at tt on the drawn core and header (signoff sim of the model bench at tt,
// commit b3d8fca); the model bench passes each corner's own figures instead.
module delis_model #(
    // time step
    parameter real STEP_NS               = 0.25,     // ns

    // supply, domain and switches
    parameter real VDD_FULL_V            = 3.3,      // V, supply at which load_ma and workload_ma are drawn
    parameter real VDD_ON_V              = 1.60,     // V, supply at which the power-up hold starts timing
    parameter real R_SUPPLY_OHM          = 1.0,      // ohm, bench supply
    parameter real R_HEADER_OHM          = 2.63,     // ohm, header fully on
    parameter real R_FOOTER_OHM          = 1.51,     // ohm, footer
    parameter real C_DOMAIN_NF           = 1.0,      // nF, domain decoupling
    parameter real FOLD_V                = 0.3,      // V, fold-back of the workload current

    // threshold
    parameter real TAP_LOW_V             = 0.2402,   // V, ladder tap at code 0
    parameter real TAP_STEP_V            = 0.02771,  // V per code
    parameter real SENSE_GAIN_V_PER_MA   = 0.01951,  // V per mA of footer current
    parameter real SENSE_OFFSET_V        = 0.0286,   // V at zero current
    parameter real RECLOSE_GAIN_V_PER_MA = 0.01468,  // V per mA, from the cut to the final pull-down
    parameter real RECLOSE_OFFSET_V      = 0.0219,   // V, from the cut to the final pull-down
    parameter real CMP_OFFSET_V          = 0.00137,  // V, middle of the switching points less the tap
    parameter real CMP_HYST_V            = 0.01215,  // V, rising less falling switching point
    parameter real COARSE_MA             = 69.7,     // mA of footer current, coarse trip threshold

    // timing
    parameter real SENSE_DELAY_NS        = 9.2,      // ns, pure delay of the sense path
    parameter real SENSE_TAU_NS          = 55.1,     // ns, first-order time constant of the sense path
    parameter real CMP_RISE_NS           = 17.9,     // ns, comparator delay, rising
    parameter real CMP_FALL_NS           = 61.7,     // ns, comparator delay, falling
    parameter real COARSE_NS             = 67.9,     // ns, footer current crossing COARSE_MA to the one-shot
    parameter real CUT_NS                = 2.11,     // ns, comparator rise to header current below 1 mA
    parameter real OFFTIME_NS            = 771.0,    // ns, comparator fall to the end of the hold
    parameter real DEAD_NS               = 230.0,    // ns, end of the hold to header conduction
    parameter real RAMP_V_PER_US         = 5.08,     // V/us, domain ramp of the soft release
    parameter real FINAL_NS              = 674.0,    // ns, domain at 95% of vdd to the final pull-down

    // bench SCR
    parameter real SCR_REGEN_NS          = 9.9,      // ns, trigger to half the latched current
    parameter real SCR_HOLD_V            = 1.73,     // V, lowest voltage of the latched line
    parameter real SCR_HOLD_MA           = 33.3,     // mA, current at SCR_HOLD_V
    parameter real SCR_RON_OHM           = 18.0,     // ohm, slope of the latched line
    parameter real SCR_STORAGE_NS        = 224.0     // ns, below the holding current before it lets go
) (
    input  real        vdd,          // interface supply at the bench source, V (0 while it is down; it may ramp)
    input  logic       core_on,      // vdd_core present; without it the level shifters give code 10, mask 0
    input  logic [4:0] code,         // threshold code from the logic
    input  logic       mask,         // 1 holds the header on, except during a coarse event; one-shot and trip flag still run
    input  real        load_ma,      // resistive domain load, mA at full supply
    input  real        workload_ma,  // switching current drawn now, mA at full supply (the bench makes the pulses)
    input  logic       scr_trigger,  // trigger pulse into the bench SCR
    output logic       trip,         // 1 while the one-shot holds the header off; 0 without vdd or core_on
    output logic       armed,        // the driver's final latch: low from a real cut to the end of the soft release
    output real        v_domain,     // vdd_dom - vss_dom, V
    output real        i_header_ma,  // header current, mA
    output real        i_scr_ma,     // SCR current, mA
    output real        v_sense       // filtered sense voltage at the comparator input, V
);

    // -------------------------------------------------------------------------
    // Constants
    // -------------------------------------------------------------------------

    localparam real G_PATH_S     = 1.0 / (R_SUPPLY_OHM + R_HEADER_OHM + R_FOOTER_OHM);
    localparam real C_DOMAIN_F   = C_DOMAIN_NF * 1.0e-9;
    localparam real STEP_S       = STEP_NS * 1.0e-9;
    localparam real FILTER_ALPHA = 1.0 - $exp(-STEP_NS / SENSE_TAU_NS);
    localparam int  DELAY_STEPS  = $rtoi(SENSE_DELAY_NS / STEP_NS + 0.5);
    localparam int  COARSE_STEPS = $rtoi(COARSE_NS / STEP_NS + 0.5);
    localparam int  DELAY_SIZE   = 1024;
    localparam real RAMP_A       = C_DOMAIN_F * RAMP_V_PER_US * 1.0e6;

    typedef enum logic [1:0] {
        HEADER_OFF,
        HEADER_DEAD,
        HEADER_RAMP,
        HEADER_ON
    } header_t;

    // -------------------------------------------------------------------------
    // State
    // -------------------------------------------------------------------------

    header_t    header;
    logic       tick;
    logic       vdd_up;
    logic       mask_on;
    logic [4:0] code_on;
    logic       decision, cmp, running, hold, final_on, settling;
    logic       coarse, coarse_event;
    real        cmp_ns, oneshot_ns, cut_ns, phase_ns, final_ns;
    real        delayed [0:DELAY_SIZE-1];
    logic       over [0:DELAY_SIZE-1];
    int         delay_index;
    real        footer_ma, target_v, tap_v, rise_v, fall_v;
    real        i_load, i_work, i_out, i_header, i_limit, v_next;

    scr_model #(
        .STEP_NS    (STEP_NS),
        .REGEN_NS   (SCR_REGEN_NS),
        .HOLD_V     (SCR_HOLD_V),
        .HOLD_MA    (SCR_HOLD_MA),
        .RON_OHM    (SCR_RON_OHM),
        .STORAGE_NS (SCR_STORAGE_NS)
    ) scr (
        .tick     (tick),
        .trigger  (scr_trigger),
        .v_domain (v_domain),
        .i_ma     (i_scr_ma),
        .latched  ()
    );

    initial begin
        if (DELAY_STEPS >= DELAY_SIZE)
            $fatal(1, "delis_model: SENSE_DELAY_NS needs more than %0d steps", DELAY_SIZE);
        if (COARSE_STEPS >= DELAY_SIZE)
            $fatal(1, "delis_model: COARSE_NS needs more than %0d steps", DELAY_SIZE);
        for (int i = 0; i < DELAY_SIZE; i++) begin
            delayed[i] = 0.0;
            over[i]    = 1'b0;
        end
        delay_index  = 0;
        header       = HEADER_OFF;
        tick         = 1'b0;
        decision     = 1'b0;
        cmp          = 1'b0;
        coarse       = 1'b0;
        coarse_event = 1'b0;
        running      = 1'b1;
        hold         = 1'b1;
        final_on     = 1'b0;
        settling     = 1'b0;
        cmp_ns       = 0.0;
        oneshot_ns   = 0.0;
        cut_ns       = 0.0;
        phase_ns     = 0.0;
        final_ns     = 0.0;
        i_header     = 0.0;
        trip         = 1'b0;
        armed        = 1'b0;
        v_domain     = 0.0;
        i_header_ma  = 0.0;
        v_sense      = 0.0;
    end

    // -------------------------------------------------------------------------
    // Time step
    // -------------------------------------------------------------------------

    always #(STEP_NS) begin
        vdd_up  = vdd > VDD_ON_V;
        code_on = core_on ? code : 5'd10;

        // sense path, pure delay then first-order filter
        footer_ma = delayed[delay_index];
        delayed[(delay_index + DELAY_STEPS) % DELAY_SIZE] = i_header * 1.0e3;
        if (!vdd_up)
            target_v = 0.0;
        else if (final_on)
            target_v = SENSE_OFFSET_V + SENSE_GAIN_V_PER_MA * footer_ma;
        else
            target_v = RECLOSE_OFFSET_V + RECLOSE_GAIN_V_PER_MA * footer_ma;
        v_sense = v_sense + FILTER_ALPHA * (target_v - v_sense);

        // coarse trip, the unfiltered current against COARSE_MA after a pure delay
        coarse = vdd_up && over[delay_index];
        over[(delay_index + COARSE_STEPS) % DELAY_SIZE] = i_header * 1.0e3 > COARSE_MA;
        delay_index = (delay_index + 1) % DELAY_SIZE;

        // A coarse event holds until the soft release is complete, and mask
        // has no effect meanwhile.
        if (!vdd_up)
            coarse_event = 1'b0;
        else if (coarse)
            coarse_event = 1'b1;
        mask_on = core_on && mask && vdd_up && !coarse_event;

        // comparator, hysteresis about the tap and an inertial delay
        tap_v  = TAP_LOW_V + TAP_STEP_V * code_on;
        rise_v = tap_v + CMP_OFFSET_V + CMP_HYST_V / 2.0;
        fall_v = tap_v + CMP_OFFSET_V - CMP_HYST_V / 2.0;
        if (!vdd_up)
            decision = 1'b0;
        else if (!decision && v_sense > rise_v)
            decision = 1'b1;
        else if (decision && v_sense < fall_v)
            decision = 1'b0;
        if (!vdd_up) begin
            cmp    = 1'b0;
            cmp_ns = 0.0;
        end else if (decision != cmp) begin
            cmp_ns = cmp_ns + STEP_NS;
            if (cmp_ns >= (decision ? CMP_RISE_NS : CMP_FALL_NS)) begin
                cmp    = decision;
                cmp_ns = 0.0;
            end
        end else begin
            cmp_ns = 0.0;
        end

        // one-shot, timed from the fall of the comparator or coarse trip, or from power-up
        if (!vdd_up || cmp || coarse)
            oneshot_ns = 0.0;
        else if (oneshot_ns < OFFTIME_NS)
            oneshot_ns = oneshot_ns + STEP_NS;
        running = oneshot_ns < OFFTIME_NS;
        hold    = cmp || coarse || running;

        // Header: cut, dead time, ramp and final pull-down. A trip under
        // mask leaves the final latch set, and the latch sets under mask once
        // the one-shot is idle.
        if (!vdd_up) begin
            header   = HEADER_OFF;
            final_on = 1'b0;
            cut_ns   = 0.0;
        end else if (mask_on) begin
            header   = HEADER_ON;
            final_on = final_on || !hold;
            cut_ns   = 0.0;
        end else if (hold) begin
            final_on = 1'b0;
            settling = 1'b0;
            if (header == HEADER_ON || header == HEADER_RAMP) begin
                cut_ns = cut_ns + STEP_NS;
                if (cut_ns >= CUT_NS)
                    header = HEADER_OFF;
            end else begin
                header = HEADER_OFF;
            end
        end else begin
            cut_ns = 0.0;
            case (header)
                HEADER_OFF: begin
                    header   = HEADER_DEAD;
                    phase_ns = 0.0;
                end
                HEADER_DEAD: begin
                    phase_ns = phase_ns + STEP_NS;
                    if (phase_ns >= DEAD_NS) begin
                        header   = HEADER_RAMP;
                        settling = 1'b0;
                        final_ns = 0.0;
                    end
                end
                HEADER_RAMP: begin
                    if (v_domain >= 0.95 * vdd)
                        settling = 1'b1;
                    if (settling)
                        final_ns = final_ns + STEP_NS;
                    if (final_ns >= FINAL_NS) begin
                        header       = HEADER_ON;
                        final_on     = 1'b1;
                        coarse_event = 1'b0;
                    end
                end
                HEADER_ON: final_on = 1'b1;
            endcase
        end

        // domain, header path implicit, loads and SCR explicit
        i_load = v_domain > 0.0 ? load_ma * 1.0e-3 * v_domain / VDD_FULL_V : 0.0;
        i_work = v_domain > 0.0 ? workload_ma * 1.0e-3 * $tanh(v_domain / FOLD_V) : 0.0;
        i_out  = i_load + i_work + i_scr_ma * 1.0e-3;
        i_limit = G_PATH_S * (vdd - v_domain);
        if (header == HEADER_ON || (header == HEADER_RAMP && RAMP_A + i_out >= i_limit)) begin
            v_next   = (C_DOMAIN_F / STEP_S * v_domain + G_PATH_S * vdd - i_out) / (C_DOMAIN_F / STEP_S + G_PATH_S);
            i_header = G_PATH_S * (vdd - v_next);
        end else if (header == HEADER_RAMP) begin
            i_header = RAMP_A + i_out;
            v_next   = v_domain + (i_header - i_out) * STEP_S / C_DOMAIN_F;
        end else begin
            i_header = 0.0;
            v_next   = v_domain - i_out * STEP_S / C_DOMAIN_F;
        end
        v_domain = v_next > 0.0 ? v_next : 0.0;

        // outputs
        i_header_ma = i_header * 1.0e3;
        trip        = hold && vdd_up && core_on;
        armed       = final_on && vdd_up && core_on;
        tick        = !tick;
    end

endmodule

// Start-up sequencer and band search
//
// On enable the sequencer starts the bias, holds vctrl at vmid through preset with the divider in reset, and then
// checks a valid band code by one fb count or runs a binary search over the three band bits. Each count takes 32
// reference cycles after 4 settling cycles, and the search keeps whichever of the two nearest codes counted closest
// to 32. The divider is held in reset for the last cycle of every count, so that it starts counting on the edge
// that releases preset. The sequencer also drives the clock mux selects and breaks before it makes. A select drops
// at once, while the other select, a new preset or N, or the stop of the analog side waits until the select has
// been low for two reference cycles. select_vco rises only once the loop is locked.

module gyrex_sequencer #(
    parameter int BIAS_CYCLES = 50,
    parameter int PRESET_CYCLES = 15,
    parameter int SETTLE_CYCLES = 4,
    parameter int COUNT_CYCLES = 32,
    parameter int CHECK_TOLERANCE = 2,
    parameter int SEARCH_TOLERANCE = 4
) (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       active,
    input  logic       bypass,
    input  logic       recalibrate,
    input  logic       ratio_write,
    input  logic       override_write,
    input  logic       override,
    input  logic [2:0] override_code,
    input  logic [3:0] fb_edges,
    input  logic       locked,
    output logic       analog_enable,
    output logic       preset,
    output logic       divider_reset,
    output logic       ratio_hold,
    output logic [2:0] band,
    output logic       band_valid,
    output logic       running,
    output logic       calibration_failed,
    output logic       select_vco,
    output logic       select_ref
);

    typedef enum logic [2:0] {
        OFF,
        BIAS,
        PRESET,
        CHECK,
        SEARCH,
        RUN,
        FAILED,
        STOP
    } state_t;

    localparam logic [7:0] TARGET = 8'(COUNT_CYCLES);
    localparam logic [6:0] MEASURE_END = 7'(SETTLE_CYCLES + COUNT_CYCLES - 1);

    state_t     state, state_next;
    logic [6:0] timer, timer_next;
    logic [7:0] count, count_next;
    logic [2:0] band_next;
    logic       band_valid_next;
    logic [2:0] mask, mask_next;
    logic [2:0] prefix, prefix_next;
    logic [7:0] fast_count, fast_count_next;
    logic [7:0] slow_count, slow_count_next;
    logic       fast_measured, fast_measured_next;
    logic       slow_measured, slow_measured_next;
    logic       last_step, last_step_next;
    logic       failed_next;

    logic [8:0] sum;
    logic [7:0] measured;
    logic       measure_done;
    logic       decide;
    logic [7:0] fast_distance;
    logic [7:0] slow_distance;
    logic [7:0] measured_distance;
    logic       keep_slow;
    logic       selects_low;
    logic       selects_were_low;
    logic       selects_closed;
    logic       vco_was_low;
    logic       vco_closed;
    logic       hold_outputs;
    logic       select_vco_next;
    logic       select_ref_next;

    // count with saturation
    assign sum = {1'b0, count} + {5'b0, fb_edges};
    assign measured = sum[8] ? 8'hff : sum[7:0];
    assign measure_done = timer == MEASURE_END;
    assign measured_distance = measured >= TARGET ? measured - TARGET : TARGET - measured;

    // selects low over the last two reference cycles
    assign selects_low = !select_vco && !select_ref;
    assign selects_closed = selects_low && selects_were_low;
    assign vco_closed = !select_vco && vco_was_low;

    // N stays as it is while the loop runs and until select_vco has been low for two cycles
    assign ratio_hold = running || !vco_closed;

    always_comb begin
        state_next = state;
        timer_next = timer + 7'd1;
        count_next = timer >= 7'(SETTLE_CYCLES) ? measured : 8'd0;
        band_next = band;
        band_valid_next = band_valid;
        mask_next = mask;
        prefix_next = prefix;
        fast_count_next = fast_count;
        slow_count_next = slow_count;
        fast_measured_next = fast_measured;
        slow_measured_next = slow_measured;
        last_step_next = last_step;
        failed_next = 1'b0;
        decide = 1'b0;

        case (state)
            OFF: begin
                timer_next = '0;
                if (active) begin
                    state_next = BIAS;
                end
            end

            BIAS: begin
                if (timer == 7'(BIAS_CYCLES - 1)) begin
                    state_next = PRESET;
                    timer_next = '0;
                end
            end

            PRESET: begin
                // the preset count starts once preset is up
                if (!preset) begin
                    timer_next = '0;
                end else if (timer == 7'(PRESET_CYCLES - 1)) begin
                    timer_next = '0;
                    count_next = '0;
                    if (override) begin
                        state_next = RUN;
                        band_next = override_code;
                        band_valid_next = 1'b1;
                    end else if (band_valid) begin
                        state_next = CHECK;
                    end else begin
                        state_next = SEARCH;
                    end
                end
            end

            CHECK: begin
                if (measure_done) begin
                    timer_next = '0;
                    count_next = '0;
                    if (measured_distance <= 8'(CHECK_TOLERANCE)) begin
                        state_next = RUN;
                    end else begin
                        state_next = SEARCH;
                    end
                end
            end

            SEARCH: begin
                if (measure_done) begin
                    timer_next = '0;
                    count_next = '0;
                    if (last_step) begin
                        fast_count_next = measured;
                        fast_measured_next = 1'b1;
                        decide = 1'b1;
                    end else begin
                        // at or above 32 the code is fast enough, so the answer is this code or a slower one
                        if (measured >= TARGET) begin
                            prefix_next = band;
                            fast_count_next = measured;
                            fast_measured_next = 1'b1;
                        end else begin
                            slow_count_next = measured;
                            slow_measured_next = 1'b1;
                        end
                        mask_next = mask >> 1;
                        if (mask_next != 3'b000) begin
                            band_next = prefix_next | mask_next;
                        end else if (!fast_measured_next) begin
                            band_next = 3'd0;
                            last_step_next = 1'b1;
                        end else begin
                            decide = 1'b1;
                        end
                    end
                end
            end

            STOP: begin
                timer_next = timer;
                if (selects_closed) begin
                    state_next = OFF;
                    timer_next = '0;
                end
            end

            default: begin
                timer_next = timer;
            end
        endcase

        // nearest of the two codes around 32
        fast_distance = fast_count_next >= TARGET ? fast_count_next - TARGET : TARGET - fast_count_next;
        slow_distance = slow_count_next >= TARGET ? slow_count_next - TARGET : TARGET - slow_count_next;
        keep_slow = slow_measured_next && slow_distance < fast_distance;
        if (decide) begin
            band_next = keep_slow ? prefix_next + 3'd1 : prefix_next;
            if ((keep_slow ? slow_distance : fast_distance) > 8'(SEARCH_TOLERANCE)) begin
                state_next = FAILED;
                failed_next = 1'b1;
            end else begin
                state_next = RUN;
                band_valid_next = 1'b1;
            end
        end

        // search set-up, from preset or a missed check
        if (state_next == SEARCH && state != SEARCH) begin
            band_next = 3'b100;
            band_valid_next = 1'b0;
            mask_next = 3'b100;
            prefix_next = 3'b000;
            fast_measured_next = 1'b0;
            slow_measured_next = 1'b0;
            last_step_next = 1'b0;
        end

        // register writes
        if (ratio_write) begin
            band_valid_next = 1'b0;
        end
        if (override_write) begin
            band_next = override_code;
            band_valid_next = 1'b1;
            // The registers refuse an override while the loop runs, so one taken during the search, or on the
            // edge that ends it, starts the loop afresh from preset on the written code.
            if (state_next == CHECK || state_next == SEARCH || state_next == RUN) begin
                state_next = PRESET;
                timer_next = '0;
            end
        end
        if (recalibrate) begin
            band_valid_next = 1'b0;
        end
        // a ratio write acts as recalibrate
        if (recalibrate || ratio_write) begin
            if (state != OFF && state != BIAS && state != STOP) begin
                state_next = PRESET;
                timer_next = '0;
            end
        end
        // The analog side keeps running until the clock mux has let go of the ring.
        if (!active) begin
            failed_next = 1'b0;
            if (state == OFF || selects_closed) begin
                state_next = OFF;
                timer_next = '0;
            end else begin
                state_next = STOP;
                timer_next = timer;
            end
        end

        // clock mux selects, break before make
        select_vco_next = state_next == RUN && !bypass && (select_vco || (selects_closed && locked));
        select_ref_next = active && bypass && state != STOP && (select_ref || selects_closed);

        // preset and the divider wait for the VCO to leave the spine, and hold while the selects close for a stop
        hold_outputs = state_next == STOP || (state_next == PRESET && !vco_closed);
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state <= OFF;
            timer <= '0;
            count <= '0;
            band <= 3'b100;
            band_valid <= 1'b0;
            mask <= 3'b100;
            prefix <= '0;
            fast_count <= '0;
            slow_count <= '0;
            fast_measured <= 1'b0;
            slow_measured <= 1'b0;
            last_step <= 1'b0;
            analog_enable <= 1'b0;
            preset <= 1'b1;
            divider_reset <= 1'b1;
            running <= 1'b0;
            calibration_failed <= 1'b0;
            select_vco <= 1'b0;
            select_ref <= 1'b0;
            selects_were_low <= 1'b1;
            vco_was_low <= 1'b1;
        end else begin
            state <= state_next;
            timer <= timer_next;
            count <= count_next;
            band <= band_next;
            band_valid <= band_valid_next;
            mask <= mask_next;
            prefix <= prefix_next;
            fast_count <= fast_count_next;
            slow_count <= slow_count_next;
            fast_measured <= fast_measured_next;
            slow_measured <= slow_measured_next;
            last_step <= last_step_next;
            analog_enable <= state_next != OFF;
            running <= state_next == RUN;
            calibration_failed <= failed_next;
            select_vco <= select_vco_next;
            select_ref <= select_ref_next;
            selects_were_low <= selects_low;
            vco_was_low <= !select_vco;

            // The divider is also held through the last cycle of a count, so that it is let go with preset.
            if (!hold_outputs) begin
                preset <= state_next != RUN;
                divider_reset <= state_next == OFF || state_next == BIAS || state_next == PRESET
                    || ((state_next == CHECK || state_next == SEARCH) && timer_next == MEASURE_END);
            end
        end
    end

endmodule

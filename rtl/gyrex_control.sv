// Gyrex control logic
//
// The control runs on the reference clock and drives the analog top: it starts the bias, searches the band with
// vctrl preset at vmid, then releases the loop and watches its fb count and window flags for lock, loss of lock
// and drift. The PHY sets the modes through a small register block on the same clock.

module gyrex_control (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        bus_write,
    input  logic [2:0]  bus_address,
    input  logic [15:0] bus_write_data,
    output logic [15:0] bus_read_data,
    input  logic        fb,
    input  logic        outer_high,
    input  logic        inner_high,
    input  logic        inner_low,
    input  logic        outer_low,
    output logic        analog_enable,
    output logic        preset,
    output logic        divider_reset,
    output logic [2:0]  band,
    output logic [3:0]  m,
    output logic        select_vco,
    output logic        select_ref
);

    logic [3:0] flags;
    logic [3:0] fb_edges;
    logic       enable;
    logic       powerdown;
    logic       bypass;
    logic       active;
    logic       recalibrate;
    logic       ratio_write;
    logic       override;
    logic [2:0] override_code;
    logic       override_write;
    logic       band_valid;
    logic       running;
    logic       ratio_hold;
    logic       calibration_failed;
    logic       locked;
    logic       lock_lost;
    logic       reband_needed;

    // The comparators resolve on the falling edge, so the rising edge takes their flags half a period later.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            flags <= '0;
        end else begin
            flags <= {outer_high, inner_high, inner_low, outer_low};
        end
    end

    assign active = enable && !powerdown;

    gyrex_fb_counter fb_counter (
        .clk(clk),
        .reset_n(reset_n),
        .fb(fb),
        .fb_edges(fb_edges)
    );

    gyrex_registers registers (
        .clk(clk),
        .reset_n(reset_n),
        .bus_write(bus_write),
        .bus_address(bus_address),
        .bus_write_data(bus_write_data),
        .bus_read_data(bus_read_data),
        .locked(locked),
        .lock_lost_event(lock_lost),
        .reband_event(reband_needed),
        .calibration_failed_event(calibration_failed),
        .band_valid(band_valid),
        .band_used(band),
        .flags(flags),
        .running(running),
        .ratio_hold(ratio_hold),
        .enable(enable),
        .powerdown(powerdown),
        .bypass(bypass),
        .recalibrate(recalibrate),
        .ratio_write(ratio_write),
        .m(m),
        .override(override),
        .override_code(override_code),
        .override_write(override_write)
    );

    gyrex_sequencer sequencer (
        .clk(clk),
        .reset_n(reset_n),
        .active(active),
        .bypass(bypass),
        .recalibrate(recalibrate),
        .ratio_write(ratio_write),
        .override_write(override_write),
        .override(override),
        .override_code(override_code),
        .fb_edges(fb_edges),
        .locked(locked),
        .analog_enable(analog_enable),
        .preset(preset),
        .divider_reset(divider_reset),
        .ratio_hold(ratio_hold),
        .band(band),
        .band_valid(band_valid),
        .running(running),
        .calibration_failed(calibration_failed),
        .select_vco(select_vco),
        .select_ref(select_ref)
    );

    gyrex_lock_detector lock_detector (
        .clk(clk),
        .reset_n(reset_n),
        // A ratio write or recalibrate clears locked on the edge that the sequencer takes it.
        .running(running && !ratio_write && !recalibrate),
        .fb_edges(fb_edges),
        .outer(flags[3] || flags[0]),
        .locked(locked),
        .lock_lost(lock_lost)
    );

    gyrex_drift_monitor drift_monitor (
        .clk(clk),
        .reset_n(reset_n),
        .locked(locked),
        .inner(flags[2] || flags[1]),
        .reband_needed(reband_needed)
    );

endmodule

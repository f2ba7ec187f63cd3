// Register block on the reference clock
//
// The block holds the control, ratio and band registers and the sticky status bits. N follows the ratio register
// except while the sequencer holds it, and a band override written while the loop runs is refused with bad_write.

module gyrex_registers (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        bus_write,
    input  logic [2:0]  bus_address,
    input  logic [15:0] bus_write_data,
    output logic [15:0] bus_read_data,
    input  logic        locked,
    input  logic        lock_lost_event,
    input  logic        reband_event,
    input  logic        calibration_failed_event,
    input  logic        band_valid,
    input  logic [2:0]  band_used,
    input  logic [3:0]  flags,
    input  logic        running,
    input  logic        ratio_hold,
    output logic        enable,
    output logic        powerdown,
    output logic        bypass,
    output logic        recalibrate,
    output logic        ratio_write,
    output logic [3:0]  m,
    output logic        override,
    output logic [2:0]  override_code,
    output logic        override_write
);

    localparam logic [2:0] CONTROL = 3'd0;
    localparam logic [2:0] RATIO = 3'd1;
    localparam logic [2:0] BAND = 3'd2;
    localparam logic [2:0] STATUS = 3'd3;
    localparam logic [2:0] BAND_USED = 3'd4;

    logic write_control;
    logic write_ratio;
    logic write_band;
    logic write_status;
    logic ratio_allowed;
    logic band_refused;
    logic lock_lost;
    logic reband_needed;
    logic calibration_failed;
    logic bad_write;
    logic [1:0] ratio;
    logic [1:0] ratio_next;

    assign write_control = bus_write && bus_address == CONTROL;
    assign write_ratio = bus_write && bus_address == RATIO;
    assign write_band = bus_write && bus_address == BAND;
    assign write_status = bus_write && bus_address == STATUS;
    assign ratio_allowed = bus_write_data <= 16'd2;
    assign ratio_next = write_ratio && ratio_allowed ? bus_write_data[1:0] : ratio;
    assign band_refused = write_band && bus_write_data[3] && running;

    // control, ratio and band
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            enable <= 1'b0;
            powerdown <= 1'b0;
            bypass <= 1'b0;
            recalibrate <= 1'b0;
            ratio <= 2'd2;
            ratio_write <= 1'b0;
            m <= 4'd10;
            override <= 1'b0;
            override_code <= 3'b100;
            override_write <= 1'b0;
        end else begin
            recalibrate <= write_control && bus_write_data[3];
            ratio_write <= write_ratio && ratio_allowed;
            override_write <= write_band && bus_write_data[3] && !running;
            if (write_control) begin
                enable <= bus_write_data[0];
                powerdown <= bus_write_data[1];
                bypass <= bus_write_data[2];
            end
            ratio <= ratio_next;
            if (!ratio_hold) begin
                m <= 4'd8 + {2'b00, ratio_next};
            end
            if (write_band && !band_refused) begin
                override <= bus_write_data[3];
                override_code <= bus_write_data[2:0];
            end
        end
    end

    // Sticky status bits clear on a written 1, and an event in the same cycle wins.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            lock_lost <= 1'b0;
            reband_needed <= 1'b0;
            calibration_failed <= 1'b0;
            bad_write <= 1'b0;
        end else begin
            lock_lost <= lock_lost_event || (lock_lost && !(write_status && bus_write_data[1]));
            reband_needed <= reband_event || (reband_needed && !(write_status && bus_write_data[2]));
            calibration_failed <= calibration_failed_event
                || (calibration_failed && !(write_status && bus_write_data[3]));
            bad_write <= (write_ratio && !ratio_allowed) || band_refused
                || (bad_write && !(write_status && bus_write_data[4]));
        end
    end

    // read
    always_comb begin
        bus_read_data = '0;
        case (bus_address)
            CONTROL: bus_read_data[2:0] = {bypass, powerdown, enable};
            RATIO: bus_read_data[1:0] = ratio;
            BAND: bus_read_data[3:0] = {override, override_code};
            STATUS: bus_read_data[9:0] = {flags, band_valid, bad_write, calibration_failed, reband_needed,
                                          lock_lost, locked};
            BAND_USED: bus_read_data[2:0] = band_used;
            default: bus_read_data = '0;
        endcase
    end

endmodule

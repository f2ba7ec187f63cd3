// Re-band request from the inner window flags

module gyrex_drift_monitor #(
    parameter int HOLD_SAMPLES = 16
) (
    input  logic clk,
    input  logic reset_n,
    input  logic locked,
    input  logic inner,
    output logic reband_needed
);

    logic [4:0] held;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            held <= '0;
            reband_needed <= 1'b0;
        end else if (!locked || !inner) begin
            held <= '0;
            reband_needed <= 1'b0;
        end else begin
            if (held != 5'(HOLD_SAMPLES)) begin
                held <= held + 5'd1;
            end
            reband_needed <= held == 5'(HOLD_SAMPLES - 1);
        end
    end

endmodule

// Lock and loss-of-lock detection on 32-cycle fb counts

module gyrex_lock_detector #(
    parameter int WINDOW_CYCLES = 32,
    parameter int LOCK_WINDOWS = 4
) (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       running,
    input  logic [3:0] fb_edges,
    input  logic       outer,
    output logic       locked,
    output logic       lock_lost
);

    localparam logic [7:0] TARGET = 8'(WINDOW_CYCLES);

    logic [4:0] cycle;
    logic [7:0] count;
    logic [8:0] sum;
    logic [7:0] window_count;
    logic       window_end;
    logic       window_good;
    logic       outer_seen;
    logic       outer_previous;
    logic [2:0] good_windows;
    logic       lose;

    assign sum = {1'b0, count} + {5'b0, fb_edges};
    assign window_count = sum[8] ? 8'hff : sum[7:0];
    assign window_end = cycle == 5'(WINDOW_CYCLES - 1);
    assign window_good = window_count == TARGET && !outer_seen && !outer;

    // The falling-edge read of the Gray count cannot miscount a locked fb, so a single window off 32 is a real
    // slip or a lost or extra edge and drops lock at once. An outer flag still needs two samples in a row.
    assign lose = locked && ((outer && outer_previous) || (window_end && window_count != TARGET));

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            cycle <= '0;
            count <= '0;
            outer_seen <= 1'b0;
            outer_previous <= 1'b0;
            good_windows <= '0;
            locked <= 1'b0;
            lock_lost <= 1'b0;
        end else if (!running) begin
            cycle <= '0;
            count <= '0;
            outer_seen <= 1'b0;
            outer_previous <= 1'b0;
            good_windows <= '0;
            locked <= 1'b0;
            lock_lost <= 1'b0;
        end else begin
            outer_previous <= outer;
            lock_lost <= lose;

            if (window_end) begin
                cycle <= '0;
                count <= '0;
                outer_seen <= 1'b0;
            end else begin
                cycle <= cycle + 5'd1;
                count <= window_count;
                outer_seen <= outer_seen || outer;
            end

            if (lose) begin
                locked <= 1'b0;
                good_windows <= '0;
            end else if (!locked && window_end) begin
                if (!window_good) begin
                    good_windows <= '0;
                end else if (good_windows == 3'(LOCK_WINDOWS - 1)) begin
                    locked <= 1'b1;
                    good_windows <= '0;
                end else begin
                    good_windows <= good_windows + 3'd1;
                end
            end
        end
    end

endmodule

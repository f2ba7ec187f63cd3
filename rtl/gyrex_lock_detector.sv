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
    logic       missed;
    logic       lose;

    assign sum = {1'b0, count} + {5'b0, fb_edges};
    assign window_count = sum[8] ? 8'hff : sum[7:0];
    assign window_end = cycle == 5'(WINDOW_CYCLES - 1);
    assign window_good = window_count == TARGET && !outer_seen && !outer;

    // two samples in a row, so one stray read or flag does not drop lock
    assign lose = locked && ((outer && outer_previous) || (window_end && window_count != TARGET && missed));

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            cycle <= '0;
            count <= '0;
            outer_seen <= 1'b0;
            outer_previous <= 1'b0;
            good_windows <= '0;
            missed <= 1'b0;
            locked <= 1'b0;
            lock_lost <= 1'b0;
        end else if (!running) begin
            cycle <= '0;
            count <= '0;
            outer_seen <= 1'b0;
            outer_previous <= 1'b0;
            good_windows <= '0;
            missed <= 1'b0;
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
                missed <= 1'b0;
            end else if (locked) begin
                if (window_end) begin
                    missed <= window_count != TARGET;
                end
            end else if (window_end) begin
                if (!window_good) begin
                    good_windows <= '0;
                end else if (good_windows == 3'(LOCK_WINDOWS - 1)) begin
                    locked <= 1'b1;
                    good_windows <= '0;
                    missed <= 1'b0;
                end else begin
                    good_windows <= good_windows + 3'd1;
                end
            end
        end
    end

endmodule

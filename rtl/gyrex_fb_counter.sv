// fb edges per reference cycle

module gyrex_fb_counter (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       fb,
    output logic [3:0] fb_edges
);

    logic [3:0] fb_binary;
    logic [3:0] fb_binary_next;
    logic [3:0] fb_gray;
    logic [3:0] gray_meta;
    logic [3:0] gray_sync;
    logic [3:0] count;
    logic [3:0] count_previous;

    // count in the fb domain
    assign fb_binary_next = fb_binary + 4'd1;

    always_ff @(posedge fb or negedge reset_n) begin
        if (!reset_n) begin
            fb_binary <= '0;
            fb_gray <= '0;
        end else begin
            fb_binary <= fb_binary_next;
            fb_gray <= fb_binary_next ^ (fb_binary_next >> 1);
        end
    end

    // The Gray count is sampled on the falling reference edge. In lock fb rises with the reference, and a
    // rising-edge sampler would catch the count within its aperture and read n or n - 1.
    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
        end else begin
            gray_meta <= fb_gray;
            gray_sync <= gray_meta;
        end
    end

    // Gray to binary
    assign count[3] = gray_sync[3];
    assign count[2] = ^gray_sync[3:2];
    assign count[1] = ^gray_sync[3:1];
    assign count[0] = ^gray_sync[3:0];

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            count_previous <= '0;
            fb_edges <= '0;
        end else begin
            count_previous <= count;
            fb_edges <= count - count_previous;
        end
    end

endmodule

// Reset test of the control logic in Icarus

module gyrex_reset_tb;

    localparam int OUTPUTS = 8;
    localparam int RESET_CYCLES = 5;
    localparam int RUN_CYCLES = 600;

    logic        clk = 1'b0;
    logic        reset_n;
    logic        bus_write;
    logic [2:0]  bus_address = 3'd0;
    logic [15:0] bus_write_data;
    logic [15:0] bus_read_data;
    logic        fb;
    logic        outer_high;
    logic        inner_high;
    logic        inner_low;
    logic        outer_low;
    logic        analog_enable;
    logic        preset;
    logic        divider_reset;
    logic [2:0]  band;
    logic [3:0]  m;
    logic        select_vco;
    logic        select_ref;

    logic [OUTPUTS-1:0] unknown = '0;
    int cycle = 0;
    int count;

    gyrex_control dut (.*);

    always #10 clk = !clk;

    // Every input is unknown while reset is held, so that no output may depend on one.
    initial begin
        reset_n = 1'b0;
        bus_write = 1'bx;
        bus_write_data = 'x;
        fb = 1'bx;
        {outer_high, inner_high, inner_low, outer_low} = 'x;
        repeat (RESET_CYCLES) @(posedge clk);
        #5;
        reset_n = 1'b1;
        bus_write = 1'b0;
        bus_write_data = '0;
        fb = 1'b0;
        {outer_high, inner_high, inner_low, outer_low} = '0;

        // enable, then run through the search into lock
        @(negedge clk);
        bus_write = 1'b1;
        bus_write_data = 16'h0001;
        @(negedge clk);
        bus_write = 1'b0;
        repeat (RUN_CYCLES) @(posedge clk);

        count = 0;
        for (int i = 0; i < OUTPUTS; i++) begin
            if (unknown[i]) begin
                $display("unknown %0s", name(i));
                count++;
            end
        end
        $display("reset_test cycles=%0d unknown_outputs=%0d", cycle, count);
        $finish;
    end

    // fb at the reference frequency once the divider runs, 3 ns behind the rising edge
    always @(posedge clk) begin
        if (reset_n && !divider_reset) begin
            #3 fb = 1'b1;
            #10 fb = 1'b0;
        end
    end

    // address sweep, so that every register is read
    always @(negedge clk) begin
        bus_address <= bus_address + 3'd1;
    end

    function automatic string name(input int index);
        case (index)
            0: return "bus_read_data";
            1: return "analog_enable";
            2: return "preset";
            3: return "divider_reset";
            4: return "band";
            5: return "m";
            6: return "select_vco";
            default: return "select_ref";
        endcase
    endfunction

    // outputs checked at both clock edges from the first edge in reset
    always @(clk) begin
        #1;
        cycle <= cycle + clk;
        unknown <= unknown | {$isunknown(select_ref), $isunknown(select_vco), $isunknown(m), $isunknown(band),
                              $isunknown(divider_reset), $isunknown(preset), $isunknown(analog_enable),
                              $isunknown(bus_read_data)};
    end

endmodule

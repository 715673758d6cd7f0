// pocnpath power-up sequencer

module pocnpath_ctrl (
    input  logic       clk_ctrl,
    input  logic       rst_n,
    input  logic       en,
    input  logic [2:0] trim,
    output logic       en_bias,
    output logic       en_lo,
    output logic [2:0] cd_trim,
    output logic       ready
);

    // Waits in clk_ctrl cycles, counted at the fastest clock of 50 MHz so that
    // they only grow at a slower clock. The rail settles in 0.27 us at slow_cold.
    // 300 ns after the phases start, the centre gain of the whole filter read
    // over the last 100 ns was within 0.22 dB of its settled value at slow_cold.
    localparam int RAIL_CYCLES   = 64;   // 1.28 us at 50 MHz
    localparam int FILTER_CYCLES = 16;   // 320 ns at 50 MHz
    localparam int COUNT_WIDTH   = $clog2(RAIL_CYCLES);

    logic [1:0]             reset_sync;
    logic                   reset_core_n;
    logic                   en_meta;
    logic                   en_sync;
    logic [COUNT_WIDTH-1:0] count;

    // Assert reset at once, release it on a clock edge
    always_ff @(posedge clk_ctrl or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_core_n = reset_sync[1];

    // Synchronise the request
    always_ff @(posedge clk_ctrl or negedge reset_core_n) begin
        if (!reset_core_n) begin
            en_meta <= 1'b0;
            en_sync <= 1'b0;
        end else begin
            en_meta <= en;
            en_sync <= en_meta;
        end
    end

    // Step up through bias, rail wait, phases, filter wait and ready, and back
    // down one output per cycle. The count is reloaded on every cycle with the
    // request low, so a request that returns during the shutdown waits for the
    // rail again before the phases start.
    always_ff @(posedge clk_ctrl or negedge reset_core_n) begin
        if (!reset_core_n) begin
            en_bias <= 1'b0;
            en_lo   <= 1'b0;
            ready   <= 1'b0;
            count   <= COUNT_WIDTH'(RAIL_CYCLES - 1);
        end else if (en_sync) begin
            if (!en_bias) begin
                en_bias <= 1'b1;
            end else if (count != 0) begin
                count <= count - 1'b1;
            end else if (!en_lo) begin
                en_lo <= 1'b1;
                count <= COUNT_WIDTH'(FILTER_CYCLES - 1);
            end else begin
                ready <= 1'b1;
            end
        end else begin
            count <= COUNT_WIDTH'(RAIL_CYCLES - 1);
            if (ready)      ready   <= 1'b0;
            else if (en_lo) en_lo   <= 1'b0;
            else            en_bias <= 1'b0;
        end
    end

    // Follow the trim code only while the phases are stopped
    always_ff @(posedge clk_ctrl or negedge reset_core_n) begin
        if (!reset_core_n)           cd_trim <= 3'd0;
        else if (!en_sync && !en_lo) cd_trim <= trim;
    end

endmodule

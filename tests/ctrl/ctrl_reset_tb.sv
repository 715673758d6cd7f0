// pocnpath_ctrl reset test

module ctrl_reset_tb;
    timeunit 1ns;
    timeprecision 1ps;

    localparam real CLK_PERIOD_NS = 20.0;
    localparam int  RUN_CYCLES    = 4000;
    localparam int  SEED          = 20261221;

    logic       clk_ctrl = 1'b0;
    logic       rst_n = 1'bx;
    logic       en = 1'bx;
    logic [2:0] trim = 3'bxxx;
    logic       en_bias;
    logic       en_lo;
    logic [2:0] cd_trim;
    logic       ready;

    int unknown_outputs = 0;
    int seed = SEED;
    int cycle = 0;
    int ready_count = 0;
    logic released = 1'b0;

    pocnpath_ctrl dut (
        .clk_ctrl(clk_ctrl), .rst_n(rst_n), .en(en), .trim(trim),
        .en_bias(en_bias), .en_lo(en_lo), .cd_trim(cd_trim), .ready(ready)
    );

    always #(CLK_PERIOD_NS / 2.0) clk_ctrl = ~clk_ctrl;

    // Count unknown bits after the release, at every output change and every edge
    task automatic count_unknowns;
        logic [5:0] outputs;
        outputs = {en_bias, en_lo, cd_trim, ready};
        for (int i = 0; i < 6; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown_outputs++;
    endtask

    always @(en_bias or en_lo or cd_trim or ready)
        if (released) count_unknowns();

    always @(negedge clk_ctrl)
        if (released) count_unknowns();

    always @(posedge ready) ready_count++;

    initial begin
        // Hold reset with unknown and random inputs while the clock runs
        $display("ctrl_reset_tb: reset with unknown inputs");
        #(CLK_PERIOD_NS * 2.3);
        rst_n = 1'b0;
        repeat (4) begin
            @(posedge clk_ctrl);
            #(CLK_PERIOD_NS * 0.3);
            en = $random(seed);
            trim = $random(seed);
        end
        en = 1'bx;
        trim = 3'bx0x;
        repeat (2) @(posedge clk_ctrl);

        // Release between edges with en low and trim known
        #(CLK_PERIOD_NS * 0.45);
        en = 1'b0;
        trim = $random(seed);
        rst_n = 1'b1;
        released = 1'b1;
        $display("ctrl_reset_tb: released, %0d cycles of random en and trim", RUN_CYCLES);

        // Random requests, mostly long enough to reach ready, changed between edges
        while (cycle < RUN_CYCLES) begin
            int hold;
            hold = ($random(seed) & 1) ? 1 + ($unsigned($random(seed)) % 40)
                                       : 150 + ($unsigned($random(seed)) % 250);
            repeat (hold) @(posedge clk_ctrl);
            #($unsigned($random(seed)) % 19 + 0.5);
            en = $random(seed);
            trim = $random(seed);
            cycle += hold;
        end

        $display("ctrl_reset_tb: ready raised %0d times", ready_count);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule

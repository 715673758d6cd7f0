// pocnpath_ctrl testbench on the filter model

module ctrl_tb;
    timeunit 1ns;
    timeprecision 1fs;

    // Clock at the fastest closed frequency, where the waits are shortest
    localparam real CLK_PERIOD_NS = 20.0;
    localparam real F_LO          = 400e6;
    localparam real LO_PERIOD_NS  = 1e9 / F_LO;
    localparam int  LO_POINTS     = 200;
    localparam real EMF_AMP       = 10e-3;

    // Minimum waits, the rail settling and the filter settling with margin
    localparam real RAIL_WAIT_NS   = 1280.0;
    localparam real FILTER_WAIT_NS = 320.0;

    // Centre gain over the available input. filter400 gave 2.68 dB at tt and 0.55 to
    // 4.18 dB over the corners on the extracted core (commit c2f0463), and the window
    // leaves room for the model's own agreement.
    localparam real GAIN_DB      = 2.7;
    localparam real GAIN_TOL_DB  = 3.0;
    localparam real CLOSED_DB    = -30.0;
    localparam int  MAX_CYCLES   = 4000;

    logic       clk_ctrl = 1'b0;
    logic       rst_n = 1'b0;
    logic       en = 1'b0;
    logic [2:0] trim = 3'd5;
    logic       en_bias;
    logic       en_lo;
    logic [2:0] cd_trim;
    logic       ready;
    real        emf = 0.0;
    real        out;

    int failures = 0;
    int cycles = 0;

    pocnpath_ctrl dut (
        .clk_ctrl(clk_ctrl), .rst_n(rst_n), .en(en), .trim(trim),
        .en_bias(en_bias), .en_lo(en_lo), .cd_trim(cd_trim), .ready(ready)
    );

    pocnpath_model #(.F_LO(F_LO)) filter (
        .en_bias(en_bias), .en_lo(en_lo), .cd_trim(cd_trim), .emf(emf), .out(out)
    );

    // Clock and cycle limit
    always #(CLK_PERIOD_NS / 2.0) clk_ctrl = ~clk_ctrl;

    always @(posedge clk_ctrl) begin
        cycles <= cycles + 1;
        if (cycles >= MAX_CYCLES) begin
            $display("ctrl_tb: time-out after %0d cycles", cycles);
            $finish;
        end
    end

    // Centre tone
    initial forever begin
        emf = EMF_AMP * $cos(2.0 * 3.14159265358979 * F_LO * $realtime * 1e-9);
        #(LO_PERIOD_NS / LO_POINTS);
    end

    task automatic fail(input string message);
        failures++;
        $display("FAIL at %0.1f ns: %s", $realtime, message);
    endtask

    // Centre gain in dB over the available input (emf/2), from one phasor
    // read over a whole number of LO periods
    task automatic centre_gain_db(input int periods, output real gain_db);
        real in_phase = 0.0;
        real quadrature = 0.0;
        real angle;
        real amplitude;
        for (int i = 0; i < periods * LO_POINTS; i++) begin
            #(LO_PERIOD_NS / LO_POINTS);
            angle = 2.0 * 3.14159265358979 * F_LO * $realtime * 1e-9;
            in_phase += out * $cos(angle);
            quadrature += out * $sin(angle);
        end
        amplitude = 2.0 * $sqrt(in_phase ** 2 + quadrature ** 2) / (periods * LO_POINTS);
        gain_db = 20.0 * $log10(amplitude / (EMF_AMP / 2.0) + 1e-12);
    endtask

    // Reset state
    always @(negedge clk_ctrl) begin
        if (!rst_n && (en_bias !== 1'b0 || en_lo !== 1'b0 || ready !== 1'b0 || cd_trim !== 3'd0))
            fail($sformatf("outputs not in reset state during reset (%b %b %b %b)",
                           en_bias, en_lo, cd_trim, ready));
    end

    // Waits, measured from the rising edges
    realtime bias_rise = 0.0;
    realtime lo_rise = 0.0;

    always @(posedge en_bias) bias_rise = $realtime;

    always @(posedge en_lo) begin
        lo_rise = $realtime;
        if (!en_bias)
            fail("en_lo raised without en_bias");
        else if ($realtime - bias_rise < RAIL_WAIT_NS - 1.0)
            fail($sformatf("en_lo raised %0.1f ns after en_bias, before the rail wait of %0.1f ns",
                           $realtime - bias_rise, RAIL_WAIT_NS));
    end

    always @(posedge ready) begin
        if (!en_lo)
            fail("ready raised without en_lo");
        else if ($realtime - lo_rise < FILTER_WAIT_NS - 1.0)
            fail($sformatf("ready raised %0.1f ns after en_lo, before the filter wait of %0.1f ns",
                           $realtime - lo_rise, FILTER_WAIT_NS));
    end

    // Shutdown order and trim hold, checked at every edge
    logic       last_bias = 1'b0;
    logic       last_lo = 1'b0;
    logic       last_ready = 1'b0;
    logic [2:0] last_trim = 3'd0;

    always @(posedge clk_ctrl) begin
        #1;
        if (rst_n) begin
            if (last_lo && !en_lo && last_ready)
                fail("en_lo dropped before ready or with it");
            if (last_bias && !en_bias && last_lo)
                fail("en_bias dropped before en_lo or with it");
            if (cd_trim !== last_trim && (en_lo || last_lo))
                fail($sformatf("cd_trim moved from %0d to %0d while the phases run", last_trim, cd_trim));
        end
        last_bias = en_bias;
        last_lo = en_lo;
        last_ready = ready;
        last_trim = cd_trim;
    end

    task automatic wait_cycles(input int count);
        repeat (count) @(posedge clk_ctrl);
        #(CLK_PERIOD_NS * 0.3);
    endtask

    task automatic wait_off;
        while (en_bias) @(posedge clk_ctrl);
        #(CLK_PERIOD_NS * 0.3);
    endtask

    // Stimulus
    real gain_db;
    logic [2:0] held_trim;

    initial begin
        $display("ctrl_tb: reset");
        centre_gain_db(20, gain_db);
        if (gain_db > CLOSED_DB)
            fail($sformatf("centre tone of %0.1f dB in reset", gain_db));

        // Release reset between edges and follow trim
        #(CLK_PERIOD_NS * 0.37);
        rst_n = 1'b1;
        wait_cycles(6);
        if (cd_trim !== 3'd5) fail($sformatf("cd_trim %0d does not follow trim 5 after reset", cd_trim));
        trim = 3'd3;
        wait_cycles(5);
        if (cd_trim !== 3'd3) fail($sformatf("cd_trim %0d does not follow trim 3 with en low", cd_trim));

        // Full start-up, trim changed while en is high
        $display("ctrl_tb: start-up");
        #(CLK_PERIOD_NS * 0.21);
        en = 1'b1;
        held_trim = cd_trim;
        wait_cycles(4);
        trim = 3'd6;
        if (!en_bias) fail("en_bias not raised 4 cycles after en");
        wait_cycles(30);
        centre_gain_db(40, gain_db);
        $display("ctrl_tb: centre gain %0.2f dB during the rail wait", gain_db);
        if (gain_db > CLOSED_DB)
            fail($sformatf("centre tone of %0.1f dB during the rail wait", gain_db));
        wait (en_lo);
        wait_cycles(10);
        if (ready) fail("ready 10 cycles after en_lo");
        wait (ready);
        centre_gain_db(40, gain_db);
        $display("ctrl_tb: centre gain %0.2f dB after ready", gain_db);
        if (gain_db < GAIN_DB - GAIN_TOL_DB || gain_db > GAIN_DB + GAIN_TOL_DB)
            fail($sformatf("centre gain %0.2f dB after ready, expected %0.1f +- %0.1f dB",
                           gain_db, GAIN_DB, GAIN_TOL_DB));
        if (cd_trim !== held_trim) fail($sformatf("cd_trim %0d changed from %0d with en high", cd_trim, held_trim));

        // Shutdown, then trim follows again
        $display("ctrl_tb: shutdown");
        #(CLK_PERIOD_NS * 0.13);
        en = 1'b0;
        wait_cycles(8);
        if (en_bias || en_lo || ready) fail("outputs still high 8 cycles after en low");
        if (cd_trim !== 3'd6) fail($sformatf("cd_trim %0d does not follow trim 6 after shutdown", cd_trim));
        trim = 3'd1;
        wait_cycles(5);
        if (cd_trim !== 3'd1) fail($sformatf("cd_trim %0d does not follow trim 1 with en low", cd_trim));

        // Request dropped during the rail wait
        $display("ctrl_tb: request dropped during the rail wait");
        en = 1'b1;
        wait_cycles(50);
        en = 1'b0;
        wait_off;
        if (en_lo || ready) fail("en_lo or ready after a request dropped during the rail wait");

        // Request dropped during the filter wait and raised again during the shutdown
        $display("ctrl_tb: request dropped during the filter wait");
        trim = 3'd3;
        wait_cycles(5);
        en = 1'b1;
        wait (en_lo);
        wait_cycles(8);
        en = 1'b0;
        wait (!en_lo);
        en = 1'b1;
        wait (ready);
        wait_cycles(3);

        // Reset while ready, asserted between edges
        $display("ctrl_tb: reset while ready");
        #(CLK_PERIOD_NS * 0.4);
        rst_n = 1'b0;
        #0.1;
        if (en_bias !== 1'b0 || en_lo !== 1'b0 || ready !== 1'b0)
            fail("outputs not cleared at once by rst_n");
        wait_cycles(3);
        en = 1'b0;
        rst_n = 1'b1;
        wait_cycles(6);
        if (en_bias || en_lo || ready) fail("outputs high after reset with en low");

        $display("ctrl_tb: %0d cycles", cycles);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

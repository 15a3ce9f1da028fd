`timescale 1ns / 1ps

module logic_bench;

    localparam real PERIOD = 5.0;
    localparam real VREFN = 0.1;
    localparam real LSB = 0.05625;
    localparam real EDGE = 0.25;
    localparam real READ_DELAY = 1.0;
    localparam real SKEW = 0.3;
    localparam real PHASE_CHECK = 1.5;

    real        vin = 0.5;
    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       pd = 1'b0;
    wire  [3:0] d;
    wire        valid;
    wire        dclk;

    real levels[$];
    int  cursor = 0;
    int  held[$];
    int  failures = 0;
    int  checks = 0;
    realtime last_dclk = -100.0;
    realtime last_move = -100.0;

    goda_model dut (.VIN(vin), .CLK(clk), .RST_N(rst_n), .PD(pd), .D(d), .VALID(valid), .DCLK(dclk));

    int settle;
    int latency;

    function automatic int ideal_code(real level);
        int code = $floor((level - VREFN) / LSB);
        return code < 0 ? 0 : code > 15 ? 15 : code;
    endfunction

    function automatic real middle(int code);
        return VREFN + (code + 0.5) * LSB;
    endfunction

    task automatic fail(string what);
        failures++;
        $display("failure at %0.2f ns: %s (D=%b VALID=%b)", $realtime, what, d, valid);
    endtask

    task automatic expect_reset(string when);
        checks++;
        if (d !== 4'd0 || valid !== 1'b0) fail({"outputs not cleared ", when});
    endtask

    // conversion clock, high tracks
    initial forever begin
        clk = 1'b1;
        #(PERIOD / 2) clk = 1'b0;
        #(PERIOD / 2);
    end

    // PD as the synchroniser sees it at each CLK rise; the clocks of a period follow the PDS of the one before
    bit sampled[$];
    bit pds = 1'b0;
    bit running = 1'b1;

    always @(posedge clk) begin
        running = !pds;
        sampled.push_back(pd === 1'b1);
        pds = sampled.size() >= latency ? sampled[sampled.size() - latency] : 1'b0;
    end

    // DCLK high in every hold phase that runs and low in every other, and the forced levels of a stop
    always @(negedge clk) begin
        #(PHASE_CHECK);
        checks++;
        if (dclk !== running) fail($sformatf("DCLK is %b in a hold phase that %s", dclk, running ? "runs" : "is stopped"));
        if (!running) begin
            checks++;
            if (dut.trkh !== 1'b0 || dut.latb !== 1'b1 || dut.eval_clock !== 1'b0 || dut.rclk !== 1'b0)
                fail($sformatf("stopped with TRKH=%b LATB=%b EVAL=%b RCLK=%b", dut.trkh, dut.latb, dut.eval_clock, dut.rclk));
        end
    end

    always @(posedge clk) begin
        #(PHASE_CHECK);
        checks++;
        if (dclk !== 1'b0) fail("DCLK is high in a track phase");
    end

    // captures since reset or restart, and those that saw PDS low since reset or the last PDS capture
    int since_start = 0;
    int settled = 0;
    int after_reset = -1;
    int after_restart = -1;
    bit restarted = 1'b0;
    bit was_valid = 1'b0;
    int expected;

    always @(posedge dclk) begin
        if (last_move > last_dclk + READ_DELAY && last_move < $realtime - SKEW)
            fail($sformatf("outputs moved %0.2f ns after DCLK rose", last_move - last_dclk));
        last_dclk = $realtime;
        if (rst_n) begin
            since_start++;
            settled = pds ? 0 : settled + 1;
        end
        expected = held.size() ? held[held.size() - 1] : -1;
        held.push_back(ideal_code(vin));
        #(READ_DELAY);
        if (!rst_n) begin
            expect_reset("in reset");
        end else begin
            checks++;
            if (valid !== (settled >= settle))
                fail($sformatf("VALID is %b at capture %0d of the count", valid, settled));
            if (valid === 1'b1 && !was_valid) begin
                if (restarted && after_restart < 0) after_restart = settled;
                if (!restarted && after_reset < 0) after_reset = settled;
            end
            if (since_start >= 2) begin
                checks++;
                if (expected < 0) fail("a capture before any sample was held");
                else if (d !== 4'(expected)) fail($sformatf("D is %0d, expected %0d", d, expected));
            end
        end
        was_valid = valid === 1'b1;
    end

    // D and VALID move only near a DCLK rise, or at reset
    always @(d or valid)
        if (rst_n === 1'b1) last_move = $realtime;

    task automatic convert(int count);
        // new level in mid-track, so the hold instant sees it settled
        repeat (count) begin
            @(posedge clk) #(PERIOD / 5) vin = levels[cursor % levels.size()];
            cursor++;
        end
    endtask

    task automatic reset(int periods);
        @(posedge clk) #(PERIOD / 10) rst_n = 1'b0;
        since_start = 0;
        settled = 0;
        #0.2 expect_reset("just after RST_N fell");
        repeat (periods) @(posedge clk);
        #(PERIOD / 10) rst_n = 1'b1;
    endtask

    // a pulse between the RCLK edges of one period
    task automatic reset_pulse();
        @(posedge clk) #(PERIOD / 5) rst_n = 1'b0;
        since_start = 0;
        settled = 0;
        #0.2 expect_reset("inside a short RST_N pulse");
        #0.8 rst_n = 1'b1;
    endtask

    // PD raised at a phase after a CLK rise, held for a number of periods
    task automatic power_down(real phase, int periods);
        @(posedge clk) #(phase) pd = 1'b1;
        repeat (periods) @(posedge clk);
        #(phase) pd = 1'b0;
        restarted = 1'b1;
        wait (!running);
        wait (running);
        since_start = 0;
    endtask

    initial begin
        settle = dut.output_logic.SETTLE_CONVERSIONS;
        latency = dut.SYNC_PERIODS;

        // mid-codes rising, then with full-scale steps
        for (int code = 0; code < 16; code++) levels.push_back(middle(code));
        for (int code = 0; code < 16; code++) begin
            levels.push_back(middle(code));
            levels.push_back(middle(15 - code));
        end

        // each side of every transition, after a far level on the other side
        for (int k = 1; k < 16; k++) begin
            levels.push_back(k < 8 ? middle(15) : middle(0));
            levels.push_back(VREFN + (k - EDGE) * LSB);
            levels.push_back(k < 8 ? middle(0) : middle(15));
            levels.push_back(VREFN + (k + EDGE) * LSB);
        end

        // beyond the references
        levels.push_back(VREFN - 0.5 * LSB);
        levels.push_back(VREFN + 16.5 * LSB);

        // reset from power-up, released mid-period
        repeat (3) @(posedge clk);
        #(PERIOD / 10) rst_n = 1'b1;

        // every level, a reset with clocks inside it, and a short pulse inside the count
        fork
            convert(40 + 3 + settle / 2 + 1 + settle + 8);
            begin
                repeat (40) @(posedge clk);
                reset(2);
                repeat (settle / 2) @(posedge clk);
                reset_pulse();
            end
        join

        // power-down with VALID high, PD just after a CLK rise
        fork
            convert(20 + settle + 8);
            power_down(0.2, 10);
        join

        // power-down inside the count, PD just before a CLK rise
        fork
            convert(settle / 3 + 12 + settle + 8);
            begin
                repeat (settle / 3) @(posedge clk);
                power_down(PERIOD - 0.1, 6);
            end
        join

        // reset asserted and released while the clocks are stopped
        fork
            convert(20 + settle + 8);
            begin
                @(posedge clk) #(PERIOD / 2 + 0.1) pd = 1'b1;
                repeat (4) @(posedge clk);
                #1.0 rst_n = 1'b0;
                since_start = 0;
                settled = 0;
                #0.2 expect_reset("in reset while stopped");
                repeat (2) @(posedge clk);
                #1.0 rst_n = 1'b1;
                repeat (2) @(posedge clk);
                #1.0 pd = 1'b0;
                wait (!running);
                wait (running);
                since_start = 0;
            end
        join

        // a PD pulse across a single CLK rise
        fork
            convert(10 + settle + 8);
            begin
                @(posedge clk) #(PERIOD - 0.5) pd = 1'b1;
                #1.0 pd = 1'b0;
                wait (!running);
                wait (running);
                since_start = 0;
            end
        join

        convert(3);
        if (last_move > last_dclk + READ_DELAY)
            fail($sformatf("outputs moved %0.2f ns after DCLK rose", last_move - last_dclk));
        if (after_reset != settle || after_restart != settle)
            fail($sformatf("VALID rose at capture %0d after reset and %0d after a restart", after_reset, after_restart));

        $display("valid_after_reset_captures = %0d", after_reset);
        $display("valid_after_restart_captures = %0d", after_restart);
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

endmodule

`timescale 1ns / 1ps

module logic_reset;

    localparam real PERIOD = 4.0;

    logic       rclk = 1'b0;
    logic       rst_n = 1'bx;
    logic       pds = 1'bx;
    logic [3:0] b = 4'bxxxx;
    wire  [3:0] d;
    wire        valid;

    int settle = 0;
    int unknown_outputs = 0;
    int cycles = 0;
    int checks = 0;
    int failures = 0;

    // captures since reset that saw PDS low, cleared by a capture that sees PDS high
    int settled = 0;
    logic [3:0] captured = 4'd0;

    goda_logic dut (.RCLK(rclk), .RST_N(rst_n), .PDS(pds), .B(b), .D(d), .VALID(valid));

    // count every output bit that is x or z
    task automatic sample(string phase);
        int unknown = 0;
        foreach (d[index]) unknown += $isunknown(d[index]);
        unknown += $isunknown(valid);
        if (unknown)
            $display("unknown output at %0.2f ns (%s): D=%b VALID=%b", $realtime, phase, d, valid);
        unknown_outputs += unknown;
        cycles++;
    endtask

    task automatic fail(string what);
        failures++;
        $display("failure at %0.2f ns: %s (D=%b VALID=%b, %0d captures settled)", $realtime, what, d, valid, settled);
    endtask

    task automatic check(string phase);
        checks++;
        if (rst_n !== 1'b1) begin
            if (d !== 4'd0 || valid !== 1'b0) fail({"outputs not cleared ", phase});
        end else begin
            if (valid !== (settled >= settle))
                fail($sformatf("VALID is %b %s", valid, phase));
            if (d !== captured)
                fail($sformatf("D is %b, B was %b at the capture, %s", d, captured, phase));
        end
    endtask

    // B and PDS change only in the low phase of RCLK, as the ROM and the synchroniser give them
    task automatic clocks(int count, string phase, bit moving_b);
        repeat (count) begin
            #(PERIOD / 2) rclk = 1'b1;
            if (rst_n === 1'b1) begin
                captured = b;
                settled = pds ? 0 : settled + 1;
            end
            #(PERIOD / 4) sample(phase);
            check(phase);
            #(PERIOD / 4) rclk = 1'b0;
            if (moving_b) b = 4'(cycles * 7 + 3);
        end
    endtask

    task automatic set_reset(logic level, string phase);
        #(PERIOD / 3) rst_n = level;
        if (!level) begin
            settled = 0;
            captured = 4'd0;
        end
        #0.1 sample(phase);
        check(phase);
    endtask

    task automatic set_pds(logic level, string phase);
        #(PERIOD / 5) pds = level;
        #0.1 sample(phase);
        check(phase);
    endtask

    // clocks stopped with PDS high, as clock_gen holds RCLK low while powered down
    task automatic stopped(int periods, string phase);
        repeat (periods) begin
            #(PERIOD / 2) sample(phase);
            check(phase);
            #(PERIOD / 2);
        end
    endtask

    initial begin
        if (!$value$plusargs("settle=%d", settle) || settle < 1)
            $fatal(1, "logic_reset: needs +settle=N, the SETTLE_CONVERSIONS of goda_logic");

        // power-up: every register unknown, then reset asserted with no clock
        #1 rst_n = 1'b0;
        #1 sample("reset asserted, no clock");

        // clocked in reset, with B and PDS still unknown
        clocks(4, "in reset, B and PDS unknown", 1'b0);
        b = 4'b0101;
        pds = 1'b0;
        clocks(2, "in reset", 1'b0);

        // start-up count, released between edges
        set_reset(1'b1, "just released");
        clocks(settle + 3, "counting after reset", 1'b1);

        // reset with clocks inside it, then a short pulse inside the count, which restarts it
        set_reset(1'b0, "reset asserted in mid-run");
        clocks(3, "in reset again", 1'b1);
        set_reset(1'b1, "released again");
        clocks(settle / 2, "counting again", 1'b1);
        set_reset(1'b0, "pulse inside the count");
        set_reset(1'b1, "pulse released");
        clocks(settle + 2, "counting after the pulse", 1'b1);

        // power-down with VALID high: one capture sees PDS, then the clocks stop
        set_pds(1'b1, "PDS rose");
        clocks(1, "last capture before the stop", 1'b1);
        stopped(3, "stopped");
        set_pds(1'b0, "PDS fell while stopped");
        clocks(settle + 2, "counting after the restart", 1'b1);

        // power-down inside the count, seen by two captures
        clocks(1, "running", 1'b1);
        set_pds(1'b1, "PDS rose inside the count");
        clocks(2, "captures with PDS high", 1'b1);
        stopped(2, "stopped");
        set_pds(1'b0, "PDS fell");
        clocks(settle + 1, "counting after the second restart", 1'b1);

        // reset asserted and released while the clocks are stopped
        set_pds(1'b1, "PDS rose");
        clocks(1, "last capture before the stop", 1'b1);
        stopped(1, "stopped");
        set_reset(1'b0, "reset while stopped");
        stopped(1, "stopped in reset");
        set_reset(1'b1, "released while stopped");
        stopped(1, "stopped after reset");
        set_pds(1'b0, "PDS fell");
        clocks(settle + 1, "counting after reset in power-down", 1'b1);

        // released with PDS high
        set_reset(1'b0, "reset");
        set_pds(1'b1, "PDS rose in reset");
        clocks(2, "in reset with PDS high", 1'b1);
        set_reset(1'b1, "released with PDS high");
        clocks(1, "capture with PDS high after reset", 1'b1);
        stopped(2, "stopped");
        set_pds(1'b0, "PDS fell");
        clocks(settle + 1, "counting after a release in power-down", 1'b1);

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("cycles = %0d", cycles);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

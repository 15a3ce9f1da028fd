`timescale 1ns / 1ps

module logic_bench;

    localparam real PERIOD = 5.0;
    localparam real VREFN = 0.1;
    localparam real LSB = 0.05625;
    localparam real EDGE = 0.25;
    localparam real READ_DELAY = 1.0;
    localparam real SKEW = 0.3;

    real        vin = 0.5;
    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    wire  [3:0] d;
    wire        valid;
    wire        dclk;

    real levels[$];
    int  held[$];
    int  failures = 0;
    int  checks = 0;
    int  captures = 0;
    realtime last_dclk = -100.0;

    goda_model dut (.VIN(vin), .CLK(clk), .RST_N(rst_n), .D(d), .VALID(valid), .DCLK(dclk));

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

    // the code that each hold instant must give
    always @(negedge clk) held.push_back(ideal_code(vin));

    // count captures since reset and check each one away from the DCLK edge
    int expected;

    always @(posedge dclk) begin
        last_dclk = $realtime;
        captures = rst_n ? captures + 1 : 0;
        expected = held.size() >= 2 ? held[held.size() - 2] : -1;
        #(READ_DELAY);
        if (!rst_n) begin
            expect_reset("in reset");
        end else begin
            checks++;
            if (valid !== (captures >= 2))
                fail($sformatf("VALID is %b at capture %0d after reset", valid, captures));
            if (captures >= 2) begin
                checks++;
                if (expected < 0) fail("a capture before any sample was held");
                else if (d !== 4'(expected)) fail($sformatf("D is %0d, expected %0d", d, expected));
            end
        end
    end

    // D and VALID move only near a DCLK rise, or at reset
    always @(d or valid) begin
        if (rst_n === 1'b1 && $realtime - last_dclk > READ_DELAY && $realtime - last_dclk < PERIOD - SKEW)
            fail($sformatf("outputs moved %0.2f ns after DCLK rose", $realtime - last_dclk));
    end

    task automatic convert(real level);
        // new level in mid-track, so the hold instant sees it settled
        @(posedge clk) #(PERIOD / 5) vin = level;
    endtask

    task automatic reset(int periods);
        @(posedge clk) #(PERIOD / 10) rst_n = 1'b0;
        #0.2 expect_reset("just after RST_N fell");
        repeat (periods) @(posedge clk);
        #(PERIOD / 10) rst_n = 1'b1;
    endtask

    initial begin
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

        foreach (levels[index]) begin
            convert(levels[index]);
            if (index == 40) reset(2);
        end
        repeat (3) convert(middle(9));

        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

endmodule

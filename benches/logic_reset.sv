`timescale 1ns / 1ps

module logic_reset;

    localparam real PERIOD = 4.0;

    logic       rclk = 1'b0;
    logic       rst_n = 1'bx;
    logic [3:0] b = 4'bxxxx;
    wire  [3:0] d;
    wire        valid;

    int unknown_outputs = 0;
    int cycles = 0;

    goda_logic dut (.RCLK(rclk), .RST_N(rst_n), .B(b), .D(d), .VALID(valid));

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

    task automatic clocks(int count, string phase, bit moving_b);
        repeat (count) begin
            #(PERIOD / 2) rclk = 1'b1;
            if (moving_b) b = 4'(cycles * 7 + 3);
            #(PERIOD / 4) sample(phase);
            #(PERIOD / 4) rclk = 1'b0;
        end
    endtask

    initial begin
        // power-up: every register unknown, then reset asserted with no clock
        #1 rst_n = 1'b0;
        #1 sample("reset asserted, no clock");

        // clocked in reset, with B still unknown
        clocks(4, "in reset, B unknown", 1'b0);
        b = 4'b0101;
        clocks(2, "in reset", 1'b0);

        // released between edges, then running
        #(PERIOD / 3) rst_n = 1'b1;
        #0.1 sample("just released");
        clocks(20, "running", 1'b1);

        // second reset in mid-run, asserted and released between edges
        #(PERIOD / 5) rst_n = 1'b0;
        #0.1 sample("reset asserted in mid-run");
        clocks(3, "in reset again", 1'b1);
        #(PERIOD / 3) rst_n = 1'b1;
        clocks(20, "running again", 1'b1);

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("cycles = %0d", cycles);
        $finish;
    end

endmodule

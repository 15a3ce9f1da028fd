`timescale 1ns / 1ps

module settle_count;

    localparam int LIMIT = 100000;

    logic       rclk = 1'b0;
    logic       rst_n = 1'b0;
    logic       pds = 1'b0;
    logic [3:0] b = 4'd9;
    logic [3:0] d;
    logic       valid;
    int         captures;
    int         early;

    goda_logic dut (.RCLK(rclk), .RST_N(rst_n), .PDS(pds), .B(b), .D(d), .VALID(valid));

    // 250 MHz
    always #2 rclk = ~rclk;

    // captures from here on until VALID is high after one of them
    task automatic count_captures(output int found);
        found = 0;
        do begin
            @(posedge rclk);
            found++;
            #1;
        end while (!valid && found < LIMIT);
    endtask

    initial begin
        early = 0;

        repeat (3) @(posedge rclk);
        #1 rst_n = 1'b1;
        count_captures(captures);
        $display("captures_from_reset = %0d", captures);

        // power-down while valid, then release between two captures
        @(negedge rclk) pds = 1'b1;
        @(posedge rclk) #1 if (valid) early++;
        repeat (4) @(posedge rclk);
        @(negedge rclk) pds = 1'b0;
        count_captures(captures);
        $display("captures_from_pds = %0d", captures);

        // a reset pulse inside the count starts it again
        repeat (7) @(posedge rclk);
        @(negedge rclk) pds = 1'b1;
        @(posedge rclk);
        @(negedge rclk) pds = 1'b0;
        repeat (5) @(posedge rclk);
        #1 rst_n = 1'b0;
        #1 rst_n = 1'b1;
        count_captures(captures);
        $display("captures_after_restart = %0d", captures);

        $display("valid_in_power_down = %0d", early);
        $finish;
    end

endmodule

module goda_logic #(
    // captures that VALID waits after RST_N rises or the clocks restart, so that VB has recovered.
    // The first capture may follow the event at once and D at capture n holds the sample of hold instant
    // n - 1, so 107 periods of 4 ns at 250 MS/s cover the 0.342 us recovery at ss, -40 C with 25 % margin.
    // That also covers the slowest corner, ss at 105 C (0.396 us)
    parameter int unsigned SETTLE_CONVERSIONS = 109
) (
    input  logic       RCLK,
    input  logic       RST_N,
    input  logic       PDS,
    input  logic [3:0] B,
    output logic [3:0] D,
    output logic       VALID
);

    localparam int unsigned WIDTH = SETTLE_CONVERSIONS > 1 ? $clog2(SETTLE_CONVERSIONS) : 1;

    logic [WIDTH-1:0] count;

    // PDS is synchronised to CLK by clock_gen and is high at the last capture before the clocks stop
    always_ff @(posedge RCLK or negedge RST_N) begin
        if (!RST_N) begin
            D     <= 4'd0;
            count <= '0;
            VALID <= 1'b0;
        end else begin
            D <= B;
            if (PDS) begin
                count <= '0;
                VALID <= 1'b0;
            end else if (!VALID) begin
                count <= count + 1'b1;
                VALID <= count == WIDTH'(SETTLE_CONVERSIONS - 1);
            end
        end
    end

endmodule

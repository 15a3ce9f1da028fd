module goda_logic (
    input  logic       RCLK,
    input  logic       RST_N,
    input  logic [3:0] B,
    output logic [3:0] D,
    output logic       VALID
);

    // valid from the second capture after reset
    logic started;

    always_ff @(posedge RCLK or negedge RST_N) begin
        if (!RST_N) begin
            D       <= 4'd0;
            started <= 1'b0;
            VALID   <= 1'b0;
        end else begin
            D       <= B;
            started <= 1'b1;
            VALID   <= started;
        end
    end

endmodule

`timescale 1ns / 1ps

module goda_sine;

    localparam real PERIOD = 5.0;
    localparam real STEP = 0.005;
    localparam real PI = 3.14159265358979;

    real vin = 0.55;
    logic clk = 1'b1;
    logic rst_n = 1'b0;
    wire [3:0] d;
    wire valid, dclk;

    goda_model model (
        .VIN   (vin),
        .CLK   (clk),
        .RST_N (rst_n),
        .PD    (1'b0),
        .D     (d),
        .VALID (valid),
        .DCLK  (dclk)
    );

    integer samples = 4096;
    integer cycles = 511;
    real frequency;

    // 200 MS/s, CLK high tracks
    always #(PERIOD / 2) clk = ~clk;

    // full-scale sine between the references, on a 5 ps grid
    initial begin
        void'($value$plusargs("samples=%d", samples));
        void'($value$plusargs("cycles=%d", cycles));
        frequency = cycles / (samples * PERIOD);
        forever begin
            vin = 0.5 * (model.vrefp + model.vrefn)
                  + 0.5 * (model.vrefp - model.vrefn) * $sin(2.0 * PI * frequency * $realtime);
            #(STEP);
        end
    end

    // D is read at each DCLK fall, half a period after it moved
    initial begin
        reg [8*1024-1:0] path;
        integer out, count;
        if (!$value$plusargs("codes=%s", path))
            $fatal(1, "goda_sine: needs +codes=FILE");
        out = $fopen(path, "w");
        if (out == 0)
            $fatal(1, "goda_sine: can't write %0s", path);
        $fwrite(out, "sample,code\n");
        #(2 * PERIOD + 1.0) rst_n = 1'b1;
        wait (valid === 1'b1);
        repeat (2) @(negedge dclk);
        count = 0;
        while (count < samples) begin
            @(negedge dclk);
            if (valid !== 1'b1 || $isunknown(d))
                $fatal(1, "goda_sine: D or VALID unknown at sample %0d", count);
            $fwrite(out, "%0d,%0d\n", count, d);
            count = count + 1;
        end
        $fclose(out);
        $display("samples = %0d", count);
        $finish;
    end

endmodule

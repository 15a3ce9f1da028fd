`timescale 1ns / 1ps

module goda_transitions;

    real vin = 0.0;
    logic clk = 1'b0;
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

    real crossing [1:15];
    reg [3:0] code_above [1:15];
    real found [1:15];

    // input at which the held value reaches a threshold; the pedestal moves slowly with VIN, so a few
    // fixed-point steps converge
    function real input_for(input real volts);
        input_for = volts;
        for (int step = 0; step < 6; step++)
            input_for = volts - model.pedestal(input_for);
    endfunction

    // The static code can change only where the held value crosses a slice threshold, so the model's own
    // conversion is read just above each such input, in rising order. Transition k is the lowest of those
    // inputs from which the code reaches k, which a missing code or a bubble leaves well defined.
    task find_transitions;
        real swap;
        for (int j = 1; j <= 15; j++)
            crossing[j] = input_for(model.threshold(j));
        for (int j = 2; j <= 15; j++)
            for (int i = j; i > 1 && crossing[i] < crossing[i-1]; i--) begin
                swap = crossing[i];
                crossing[i] = crossing[i-1];
                crossing[i-1] = swap;
            end
        for (int j = 1; j <= 15; j++)
            code_above[j] = model.convert_static(crossing[j] + 1e-6);
        for (int k = 1; k <= 15; k++) begin
            found[k] = crossing[15];
            for (int j = 15; j >= 1; j--)
                if (code_above[j] >= k)
                    found[k] = crossing[j];
        end
    endtask

    initial begin
        reg [8*1024-1:0] sets_path, out_path;
        integer sets, out, entries, count;
        if (!$value$plusargs("sets=%s", sets_path) || !$value$plusargs("out=%s", out_path))
            $fatal(1, "goda_transitions: needs +sets=FILE and +out=FILE");
        sets = $fopen(sets_path, "r");
        if (sets == 0)
            $fatal(1, "goda_transitions: can't open %0s", sets_path);
        out = $fopen(out_path, "w");
        if (out == 0)
            $fatal(1, "goda_transitions: can't write %0s", out_path);

        // let the model take its own defaults first
        #1;

        $fwrite(out, "instance");
        for (int k = 1; k <= 15; k++)
            $fwrite(out, ",t%0d", k);
        $fwrite(out, "\n");
        count = 0;
        forever begin
            model.read_params(sets, entries);
            if (entries == 0)
                break;
            count = count + 1;
            $fwrite(out, "%0d", count);
            find_transitions;
            for (int k = 1; k <= 15; k++)
                $fwrite(out, ",%.9f", found[k]);
            $fwrite(out, "\n");
        end
        $fclose(out);
        $fclose(sets);
        if (count == 0)
            $fatal(1, "goda_transitions: %0s holds no parameter set", sets_path);
        $display("instances = %0d", count);
        $finish;
    end

endmodule

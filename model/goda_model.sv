`timescale 1ns / 1ps

module goda_model #(
    // latency of the PD synchroniser in CLK rises, counting the first that sees the new PD level
    parameter int SYNC_PERIODS = 2
) (
    input  real        VIN,
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       PD,
    output logic [3:0] D,
    output logic       VALID,
    output logic       DCLK
);

    localparam int SLICES = 15;
    localparam int POINTS = 64;

    // parameters, in volts and seconds
    real vrefn, vrefp;
    real tap [1:SLICES];
    real offset [1:SLICES];
    real pedestal_vin [0:POINTS-1];
    real pedestal_volts [0:POINTS-1];
    integer pedestal_points;
    real aperture;
    real decision_overdrive [0:POINTS-1];
    real decision_delay [0:POINTS-1];
    integer decision_points;
    real hold_delay, track_delay;
    real rclk_rise, latb_fall, eval_fall, dclk_rise;
    real rclk_fall, latb_rise, eval_rise, dclk_fall;

    // ideal converter, with the delays of the block runs at tt
    task automatic ideal();
        vrefn = 0.1;
        vrefp = 1.0;
        for (int k = 1; k <= SLICES; k++) begin
            tap[k] = vrefn + k * (vrefp - vrefn) / 16.0;
            offset[k] = 0.0;
        end
        pedestal_points = 0;
        aperture = 0.0;
        decision_points = 2;
        decision_overdrive[0] = 2e-3;
        decision_delay[0] = 0.57e-9;
        decision_overdrive[1] = 0.1;
        decision_delay[1] = 0.41e-9;
        hold_delay = 0.39e-9;
        track_delay = 0.44e-9;
        rclk_rise = 0.17e-9;
        latb_fall = 0.38e-9;
        eval_fall = 1.0e-9;
        dclk_rise = 0.26e-9;
        rclk_fall = 0.21e-9;
        latb_rise = 0.41e-9;
        eval_rise = 0.92e-9;
        dclk_fall = 0.30e-9;
    endtask

    // one parameter set: ideal values, then the lines of fd up to "end" or the end of the file
    task automatic read_params(input integer fd, output integer entries);
        reg [8*512-1:0] line;
        reg [8*32-1:0] key;
        real first, second;
        integer fields, index, pedestals, decisions;
        entries = 0;
        pedestals = 0;
        decisions = 0;
        ideal();
        while ($fgets(line, fd)) begin
            fields = $sscanf(line, "%s %f %f", key, first, second);
            if (fields < 1 || leading(key) == "#")
                continue;
            if (key == "end")
                break;
            if (fields < 2)
                $fatal(1, "goda_model: parameter without a value: %0s", line);
            entries = entries + 1;
            index = $rtoi(first);
            case (key)
                "vrefn":        vrefn = first;
                "vrefp":        vrefp = first;
                "aperture":     aperture = first;
                "hold_delay":   hold_delay = first;
                "track_delay":  track_delay = first;
                "rclk_rise":    rclk_rise = first;
                "latb_fall":    latb_fall = first;
                "eval_fall":    eval_fall = first;
                "dclk_rise":    dclk_rise = first;
                "rclk_fall":    rclk_fall = first;
                "latb_rise":    latb_rise = first;
                "eval_rise":    eval_rise = first;
                "dclk_fall":    dclk_fall = first;
                "tap", "offset": begin
                    if (fields != 3 || index < 1 || index > SLICES || first != index)
                        $fatal(1, "goda_model: bad line in the parameter file: %0s", line);
                    if (key == "tap") tap[index] = second;
                    else offset[index] = second;
                end
                "pedestal": begin
                    if (fields != 3 || pedestals >= POINTS
                            || (pedestals > 0 && first <= pedestal_vin[pedestals-1]))
                        $fatal(1, "goda_model: bad or unsorted pedestal line: %0s", line);
                    pedestal_vin[pedestals] = first;
                    pedestal_volts[pedestals] = second;
                    pedestals = pedestals + 1;
                    pedestal_points = pedestals;
                end
                "decision": begin
                    if (fields != 3 || first <= 0.0 || second <= 0.0 || decisions >= POINTS
                            || (decisions > 0 && first <= decision_overdrive[decisions-1]))
                        $fatal(1, "goda_model: bad or unsorted decision line: %0s", line);
                    decision_overdrive[decisions] = first;
                    decision_delay[decisions] = second;
                    decisions = decisions + 1;
                    decision_points = decisions;
                end
                default:
                    $fatal(1, "goda_model: unknown parameter in: %0s", line);
            endcase
        end
        if (!(vrefp > vrefn))
            $fatal(1, "goda_model: VREFP must lie above VREFN");
        if (aperture > hold_delay)
            $fatal(1, "goda_model: the aperture delay must not exceed the hold delay");
    endtask

    // first character of a word that $sscanf right-justified
    function automatic [7:0] leading(input [8*32-1:0] word);
        leading = 8'd0;
        for (int i = 0; i < 32; i++)
            if (word[8*i +: 8] != 8'd0)
                leading = word[8*i +: 8];
    endfunction

    initial begin
        reg [8*1024-1:0] path;
        integer fd, entries;
        ideal();
        if ($value$plusargs("params=%s", path)) begin
            fd = $fopen(path, "r");
            if (fd == 0)
                $fatal(1, "goda_model: can't open parameter file %0s", path);
            read_params(fd, entries);
            $fclose(fd);
            if (entries == 0)
                $fatal(1, "goda_model: parameter file %0s holds no parameters", path);
        end
    end

    // pedestal against VIN, linear between points, held flat beyond the ends
    function real pedestal(input real volts);
        pedestal = 0.0;
        if (pedestal_points == 1 || (pedestal_points > 1 && volts <= pedestal_vin[0]))
            pedestal = pedestal_volts[0];
        else if (pedestal_points > 1 && volts >= pedestal_vin[pedestal_points-1])
            pedestal = pedestal_volts[pedestal_points-1];
        else
            for (int i = 1; i < pedestal_points; i++)
                if (volts < pedestal_vin[i] && volts >= pedestal_vin[i-1])
                    pedestal = pedestal_volts[i-1] + (pedestal_volts[i] - pedestal_volts[i-1])
                               * (volts - pedestal_vin[i-1]) / (pedestal_vin[i] - pedestal_vin[i-1]);
    endfunction

    // decision time against overdrive, linear in log(overdrive) as a regenerative latch, so it grows
    // without bound as the overdrive vanishes; held flat above the largest overdrive
    function automatic real decision_time(input real overdrive);
        real magnitude, slope;
        integer low;
        magnitude = overdrive < 0.0 ? -overdrive : overdrive;
        if (magnitude >= decision_overdrive[decision_points-1] || decision_points == 1)
            return decision_delay[decision_points-1];
        if (magnitude <= 0.0)
            return 1.0;
        low = 0;
        for (int i = 1; i < decision_points - 1; i++)
            if (magnitude >= decision_overdrive[i])
                low = i;
        slope = (decision_delay[low+1] - decision_delay[low])
                / ($ln(decision_overdrive[low+1]) - $ln(decision_overdrive[low]));
        return decision_delay[low] + slope * ($ln(magnitude) - $ln(decision_overdrive[low]));
    endfunction

    function real threshold(input integer k);
        threshold = tap[k] + offset[k];
    endfunction

    // boundary gates and NOR ROM: row k is selected when C(k-1) and C(k) are high and C(k+1) is low,
    // with C(0) high and C(16) low, and the bit lines of every selected row discharge
    function [3:0] rom(input [SLICES+1:0] thermometer);
        rom = 4'd0;
        for (int k = 1; k <= SLICES; k++)
            if (thermometer[k-1] && thermometer[k] && !thermometer[k+1])
                rom = rom | k[3:0];
    endfunction

    // the code of a held input with every slice decided, for static transitions
    function [3:0] convert_static(input real volts);
        reg [SLICES+1:0] thermometer;
        real held;
        held = volts + pedestal(volts);
        thermometer = '0;
        thermometer[0] = 1'b1;
        for (int k = 1; k <= SLICES; k++)
            thermometer[k] = held > tap[k] + offset[k];
        convert_static = rom(thermometer);
    endfunction

    // power-down synchroniser on CLK rises, whose last stage is PDS
    logic [SYNC_PERIODS:1] sync = '0;
    logic running = 1'b1;
    wire pds = sync[SYNC_PERIODS];

    // clock phases, each edge a measured delay after the hold or track edge of TRKH
    logic trkh = 1'b1;
    logic rclk = 1'b0;
    logic latb = 1'b1;
    logic eval_clock = 1'b1;
    logic strobe = 1'b0;

    always @(negedge CLK)
        if (running) begin
            trkh <= #(hold_delay * 1e9) 1'b0;
            strobe <= #((hold_delay - aperture) * 1e9) ~strobe;
        end

    // The clocks stop or restart only at a CLK rise, where a track phase starts, and follow the PDS of
    // the period before, so the last capture before a stop sees PDS high and the first after a restart
    // sees it low. A stop ends the last hold phase as a track edge would, but TRKH stays low and EVAL
    // stays in precharge.
    always @(posedge CLK) begin
        running = !pds;
        sync <= SYNC_PERIODS'({sync, PD === 1'b1});
        if (running)
            trkh <= #(track_delay * 1e9) 1'b1;
        else begin
            rclk <= #((track_delay + rclk_fall) * 1e9) 1'b0;
            latb <= #((track_delay + latb_rise) * 1e9) 1'b1;
            DCLK <= #((track_delay + dclk_fall) * 1e9) 1'b0;
        end
    end

    always @(negedge trkh) begin
        rclk <= #(rclk_rise * 1e9) 1'b1;
        latb <= #(latb_fall * 1e9) 1'b0;
        eval_clock <= #(eval_fall * 1e9) 1'b0;
        DCLK <= #(dclk_rise * 1e9) 1'b1;
    end

    always @(posedge trkh) begin
        rclk <= #(rclk_fall * 1e9) 1'b0;
        latb <= #(latb_rise * 1e9) 1'b1;
        eval_clock <= #(eval_rise * 1e9) 1'b1;
        DCLK <= #(dclk_fall * 1e9) 1'b0;
    end

    initial DCLK = 1'b0;

    // sample and hold: VIN an aperture delay before the hold instant, plus the pedestal. The held value
    // is set at the strobe itself, because with no aperture delay the strobe and the TRKH fall coincide
    // and a second process at the TRKH fall could read the previous sample. Only the slices read it,
    // once LATB falls after the hold instant.
    real held = 0.0;

    always @(strobe)
        held = VIN + pedestal(VIN);

    // clock period, which bounds how long a slice may take
    real last_fall = -1.0;
    real period = 5.0;

    always @(negedge CLK) begin
        if (last_fall >= 0.0)
            period = $realtime - last_fall;
        last_fall = $realtime;
    end

    // slices: a decision lands after its overdrive-dependent delay, or never if LATB has risen by then,
    // in which case the SR latch keeps its previous output
    logic [SLICES:1] c = '0;

    for (genvar k = 1; k <= SLICES; k++) begin : slice
        real settle;
        logic verdict;
        always @(negedge latb) begin
            verdict = held > threshold(k);
            settle = decision_time(held - threshold(k)) * 1e9;
            if (settle < period) begin
                #(settle);
                if (!latb)
                    c[k] = verdict;
            end
        end
    end

    // ROM: bit lines precharge while EVAL is low, and a discharged bit line stays low until the next precharge
    logic [3:0] b = 4'd0;

    always @(eval_clock or c)
        if (!eval_clock)
            b = 4'd0;
        else
            b = b | rom({1'b0, c, 1'b1});

    goda_logic output_logic (
        .RCLK  (rclk),
        .RST_N (RST_N),
        .PDS   (pds),
        .B     (b),
        .D     (D),
        .VALID (VALID)
    );

endmodule

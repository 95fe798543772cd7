// ----------------------------------------------------------------------------
// rx_model_bench.sv: pattern and bit-error harness of the model
// ----------------------------------------------------------------------------
`timescale 1ps/1fs

module rx_model_bench;

    localparam real PS           = 1e12;
    localparam real T_BIT        = 2e-9;
    localparam real T0           = 1.05e-9;   // first hold edge, haadex/pattern.py
    localparam real EDGE         = 100e-12;
    localparam real LATENCY      = 2e-9;      // decision read after its bit, haadex/biterrors.py
    localparam real RECORD_STEP  = 20e-12;
    localparam int  MAX_POINTS   = 4096;
    localparam int  RUN          = 8;
    localparam int  IDLE_BITS    = 2;
    localparam int  LEAD_BITS    = 64;        // uncounted, long runs from the settled state

    real  iphoto = 0.0, vin, vset = 0.85, ibias = 10e-6, vdd = 1.2, vss = 0.0;
    logic clk_p = 1'b0, clk_n = 1'b1;
    logic [1:0] duty = 2'd1;
    logic [5:0] t1a = 6'd32, t1b = 6'd32, t2a = 6'd32, t2b = 6'd32;
    logic d1, d2;

    rx_model dut (
        .iphoto(iphoto), .vin(vin), .vset(vset), .ibias(ibias),
        .clk_p(clk_p), .clk_n(clk_n), .duty0(duty[0]), .duty1(duty[1]),
        .t1a(t1a), .t1b(t1b), .t2a(t2a), .t2b(t2b),
        .d1(d1), .d2(d2), .vdd(vdd), .vss(vss)
    );

`ifdef MODEL_PARAMETERS
    `include "rx_model_params.svh"
`endif

    // ------------------------------------------------------------------------
    // Settings
    // ------------------------------------------------------------------------
    real    imean = 80e-6, iswing = 6e-6, stop = 0.0;
    integer code, bits = 0, record = 0, points = 0;
    string  pattern_file, record_file;
    real    point_time [0:MAX_POINTS-1];
    real    point_value[0:MAX_POINTS-1];

    task automatic read_pattern(input string name);
        integer file, count;
        real time_s, value;
        file = $fopen(name, "r");
        if (file == 0) begin
            $display("error: cannot open pattern %s", name);
            $fatal(1);
        end
        while (!$feof(file)) begin
            count = $fscanf(file, "%f %f\n", time_s, value);
            if (count == 2) begin
                if (points == MAX_POINTS) begin
                    $display("error: pattern %s has over %0d points", name, MAX_POINTS);
                    $fatal(1);
                end
                point_time[points]  = time_s;
                point_value[points] = value;
                points++;
            end else if (count != -1) begin
                $display("error: pattern %s is garbled near point %0d", name, points);
                $fatal(1);
            end
        end
        $fclose(file);
        if (points < 2) begin
            $display("error: pattern %s has fewer than two points", name);
            $fatal(1);
        end
        stop = point_time[points - 1];
    endtask

    initial begin
        void'($value$plusargs("imean=%f", imean));
        void'($value$plusargs("iswing=%f", iswing));
        if ($value$plusargs("t1a=%d", code)) t1a = code;
        if ($value$plusargs("t1b=%d", code)) t1b = code;
        if ($value$plusargs("t2a=%d", code)) t2a = code;
        if ($value$plusargs("t2b=%d", code)) t2b = code;
        if ($value$plusargs("duty=%d", code)) duty = code;
        if ($value$plusargs("pattern=%s", pattern_file))
            read_pattern(pattern_file);
        else if (!$value$plusargs("bits=%d", bits) || bits <= 0) begin
            $display("error: give +pattern=FILE or +bits=N");
            $fatal(1);
        end else
            stop = T0 + (IDLE_BITS + LEAD_BITS + bits + 2) * T_BIT + LATENCY;
        if ($value$plusargs("record=%s", record_file)) begin
            record = $fopen(record_file, "w");
            if (record == 0) begin
                $display("error: cannot write %s", record_file);
                $fatal(1);
            end
        end
    end

    // ------------------------------------------------------------------------
    // Clocks, 250 MHz, edges at 1.025 ns + 2k ns as in benches/parts/controls.sp
    // ------------------------------------------------------------------------
    initial begin
        #(1.025e-9 * PS);
        forever begin
            clk_p = 1'b1;
            clk_n = 1'b0;
            #(2e-9 * PS);
            clk_p = 1'b0;
            clk_n = 1'b1;
            #(2e-9 * PS);
        end
    end

    // ------------------------------------------------------------------------
    // Photocurrent
    // ------------------------------------------------------------------------
    // Alternating eight-bit runs after two idle bits, as haadex/pattern.py
    // builds them, with the same 100 ps edges centred on the hold edges.
    function automatic integer run_symbol(input longint index);
        if (index < IDLE_BITS)
            return 0;
        return ((index - IDLE_BITS) / RUN) % 2 == 0 ? -1 : 1;
    endfunction

    function automatic real run_level(input real time_s);
        longint bit_index, edge_index;
        real fraction;
        bit_index  = $rtoi($floor((time_s - T0) / T_BIT));
        edge_index = $rtoi($floor((time_s - T0) / T_BIT + 0.5));
        fraction   = (time_s - (T0 + edge_index * T_BIT)) / EDGE + 0.5;
        if (fraction <= 0.0 || fraction >= 1.0)
            return run_symbol(bit_index);
        return run_symbol(edge_index - 1) + fraction * (run_symbol(edge_index) - run_symbol(edge_index - 1));
    endfunction

    integer segment = 0;

    function automatic real file_level(input real time_s);
        while (segment < points - 2 && point_time[segment + 1] <= time_s)
            segment++;
        if (time_s <= point_time[segment])
            return point_value[segment];
        if (time_s >= point_time[segment + 1])
            return point_value[segment + 1];
        return point_value[segment] + (time_s - point_time[segment])
               / (point_time[segment + 1] - point_time[segment])
               * (point_value[segment + 1] - point_value[segment]);
    endfunction

    // half a step ahead of the model's own step, so the two never race
    initial begin
        real now;
        #(dut.STEP * PS / 2);
        forever begin
            now = $realtime / PS + dut.STEP / 2;
            iphoto = imean + iswing * (points ? file_level(now) : run_level(now));
            #(dut.STEP * PS);
        end
    end

    // ------------------------------------------------------------------------
    // Record, in the columns of the transistor error record
    // ------------------------------------------------------------------------
    initial begin
        #1;
        if (record) begin
            $fdisplay(record, "time v(vin) v(vset) v(d1) v(d2) v(xrx.xcore.v1) v(xrx.xcore.v2) %s",
                      "v(xrx.phi1_b) v(xrx.phi2_b) v(xrx.lat1) v(xrx.lat2) i(vsink)");
            forever begin
                $fdisplay(record, "%.6e %.9e %.9e %.3f %.3f %.9e %.9e %.3f %.3f %.3f %.3f %.9e",
                          $realtime / PS, vin, vset, d1 ? vdd : 0.0, d2 ? vdd : 0.0, dut.v1, dut.v2,
                          dut.phi1_b ? vdd : 0.0, dut.phi2_b ? vdd : 0.0,
                          dut.lat1 ? vdd : 0.0, dut.lat2 ? vdd : 0.0, dut.isink);
                #(RECORD_STEP * PS);
            end
        end
    end

    // ------------------------------------------------------------------------
    // Bit errors of the run pattern, read as haadex/biterrors.py reads them
    // ------------------------------------------------------------------------
    integer errors = 0;

    initial begin
        longint index;
        logic   want, have;
        #1;
        if (bits > 0) begin
            for (index = IDLE_BITS + LEAD_BITS; index < IDLE_BITS + LEAD_BITS + bits; index++) begin
                #((T0 + (index + 1) * T_BIT + LATENCY) * PS - $realtime);
                want = run_symbol(index) > 0;
                have = (index + 1) % 2 ? d1 : d2;
                if (have !== want)
                    errors++;
            end
            $display("bits = %0d", bits);
            $display("errors = %0d", errors);
        end
    end

    initial begin
        #1;
        #(stop * PS);
        if (record)
            $fclose(record);
        $finish;
    end

endmodule

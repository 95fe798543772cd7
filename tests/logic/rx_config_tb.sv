// ----------------------------------------------------------------------------
// rx_config_tb.sv: rx_config writing the receiver model's codes
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module rx_config_tb;

    // ------------------------------------------------------------------------
    // Timing and light
    // ------------------------------------------------------------------------

    localparam real CONFIG_HALF = 5.0;      // 100 MHz configuration clock
    localparam real T_BIT       = 2.0;      // hold edges every 2 ns
    localparam real T0          = 1.05;     // first hold edge
    localparam real LATENCY     = 2.0;      // outputs read a clock period after the bit
    localparam int  RUN         = 8;
    localparam int  BITS        = 8192;
    localparam int  WINDOW      = 64;       // bits counted for each code set

    localparam real IMEAN       = 80e-6;
    localparam real ISWING      = 4e-6;

    // Four microseconds covers the loop's settling from power-up.
    localparam real SETTLE_NS   = 4000.0;

    localparam logic [2:0] T1A = 3'd0, T1B = 3'd1, T2A = 3'd2, T2B = 3'd3, DUTY = 3'd4;
    localparam int FRAME = 9;

    // ------------------------------------------------------------------------
    // Configuration logic and receiver model
    // ------------------------------------------------------------------------

    logic clk = 1'b0;
    logic rst_n, cs_n, sdi;
    logic [5:0] t1a, t1b, t2a, t2b;
    logic duty0, duty1;

    rx_config config_logic (
        .clk, .rst_n, .cs_n, .sdi,
        .t1a, .t1b, .t2a, .t2b, .duty0, .duty1
    );

    real  iphoto = IMEAN;
    real  vin;
    real  vset   = 0.85;
    real  ibias  = 10e-6;
    real  vdd    = 1.2;
    real  vss    = 0.0;
    logic clk_p  = 1'b0;
    logic clk_n  = 1'b1;
    logic d1, d2;

    rx_model receiver (
        .iphoto, .vin, .vset, .ibias, .clk_p, .clk_n, .duty0, .duty1,
        .t1a, .t1b, .t2a, .t2b, .d1, .d2, .vdd, .vss
    );

    always #(CONFIG_HALF) clk = ~clk;

    initial begin
        #1.0;
        forever begin
            clk_p = 1'b1; clk_n = 1'b0;
            #(T_BIT);
            clk_p = 1'b0; clk_n = 1'b1;
            #(T_BIT);
        end
    end

    // ------------------------------------------------------------------------
    // Check bookkeeping
    // ------------------------------------------------------------------------

    int checks   = 0;
    int failures = 0;

    task automatic check(input bit pass, input string what);
        checks++;
        if (!pass) begin
            failures++;
            $display("FAIL at %0.1f ns: %s", $realtime, what);
        end
    endtask

    // ------------------------------------------------------------------------
    // Pattern and decisions
    // ------------------------------------------------------------------------

    // Alternating eight-bit runs. Bit k lies between hold edges k and k+1 and
    // is decided by d1 when k is even, by d2 when k is odd.
    bit sent  [BITS];
    bit wrong [BITS];
    int bit_now = -1;

    function automatic bit symbol(int k);
        return (k / RUN) % 2 == 1;
    endfunction

    initial begin
        for (int k = 0; k < BITS; k++) begin
            sent[k] = symbol(k);
            wrong[k] = 1'b0;
        end
        #(T0);
        for (int k = 0; k < BITS; k++) begin
            bit_now = k;
            iphoto = IMEAN + (sent[k] ? ISWING : -ISWING);
            #(T_BIT);
        end
    end

    initial begin
        #(T0 + T_BIT + LATENCY);
        for (int k = 0; k < BITS; k++) begin
            wrong[k] = ((k % 2 == 0) ? d1 : d2) !== sent[k];
            #(T_BIT);
        end
    end

    // Errors of each sense amplifier over the next WINDOW bits
    task automatic count_errors(output int errors1, output int errors2);
        int first;
        first = bit_now + 4;
        wait (bit_now >= first + WINDOW + 4);
        errors1 = 0;
        errors2 = 0;
        for (int k = first; k < first + WINDOW; k++)
            if (wrong[k]) begin
                if (k % 2 == 0) errors1++;
                else            errors2++;
            end
        $display("bits %0d to %0d, codes %0d %0d %0d %0d: errors %0d and %0d",
                 first, first + WINDOW - 1, t1a, t1b, t2a, t2b, errors1, errors2);
    endtask

    // ------------------------------------------------------------------------
    // Serial port
    // ------------------------------------------------------------------------

    // The host drives chip select and data on the falling edge, so they are
    // steady at the sampling edge.
    task automatic send(input int length, input logic [2:0] address, input logic [5:0] data);
        logic [FRAME-1:0] word;
        word = {address, data};
        @(negedge clk);
        cs_n = 1'b0;
        for (int n = 0; n < length; n++) begin
            sdi = (n < FRAME) ? word[FRAME-1-n] : 1'b1;
            @(negedge clk);
        end
        cs_n = 1'b1;
        sdi  = 1'b0;
        repeat (2) @(negedge clk);
    endtask

    task automatic write(input logic [2:0] address, input logic [5:0] data);
        send(FRAME, address, data);
    endtask

    // ------------------------------------------------------------------------
    // Expected registers, read at the model's own pins
    // ------------------------------------------------------------------------

    logic [5:0] want_t1a, want_t1b, want_t2a, want_t2b;
    logic [1:0] want_duty;

    task automatic expect_reset;
        want_t1a = 6'd32; want_t1b = 6'd32; want_t2a = 6'd32; want_t2b = 6'd32;
        want_duty = 2'd1;
    endtask

    task automatic expect_write(input logic [2:0] address, input logic [5:0] data);
        case (address)
            T1A:  want_t1a  = data;
            T1B:  want_t1b  = data;
            T2A:  want_t2a  = data;
            T2B:  want_t2b  = data;
            DUTY: want_duty = data[1:0];
            default: ;
        endcase
    endtask

    task automatic check_pins(input string when);
        check(receiver.t1a === want_t1a, $sformatf("%s: t1a %b, want %b", when, receiver.t1a, want_t1a));
        check(receiver.t1b === want_t1b, $sformatf("%s: t1b %b, want %b", when, receiver.t1b, want_t1b));
        check(receiver.t2a === want_t2a, $sformatf("%s: t2a %b, want %b", when, receiver.t2a, want_t2a));
        check(receiver.t2b === want_t2b, $sformatf("%s: t2b %b, want %b", when, receiver.t2b, want_t2b));
        check({receiver.duty1, receiver.duty0} === want_duty,
              $sformatf("%s: duty %b%b, want %b", when, receiver.duty1, receiver.duty0, want_duty));
    endtask

    task automatic write_checked(input logic [2:0] address, input logic [5:0] data);
        write(address, data);
        expect_write(address, data);
        check_pins($sformatf("write %0d to address %0d", data, address));
    endtask

    // ------------------------------------------------------------------------
    // Outputs static while a frame runs
    // ------------------------------------------------------------------------

    // Any change of a code while chip select is low is a failure, because the
    // receiver must see static codes while data runs.
    logic [25:0] outputs;
    assign outputs = {t1a, t1b, t2a, t2b, duty1, duty0};

    int moved_in_frame = 0;

    always @(outputs)
        if (cs_n === 1'b0 && rst_n === 1'b1) begin
            moved_in_frame++;
            $display("FAIL at %0.1f ns: codes moved during a frame", $realtime);
        end

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    int errors1, errors2;

    initial begin
        rst_n = 1'b0;
        cs_n  = 1'b1;
        sdi   = 1'b0;
        expect_reset();
        repeat (4) @(negedge clk);
        check_pins("in reset");
        rst_n = 1'b1;
        repeat (4) @(negedge clk);
        check_pins("after reset");

        // Each register in turn, others held
        write_checked(T1A, 6'd5);
        write_checked(T1B, 6'd58);
        write_checked(T2A, 6'd17);
        write_checked(T2B, 6'd42);
        write_checked(DUTY, 6'd2);
        write_checked(DUTY, 6'd3);
        write_checked(DUTY, 6'd0);
        write_checked(T1A, 6'd63);
        write_checked(T2B, 6'd0);

        // Short and long frames, unused address
        send(FRAME - 1, T1A, 6'd21);
        check_pins("short frame");
        send(FRAME - 3, T2A, 6'd21);
        check_pins("frame three bits short");
        send(FRAME + 1, T1B, 6'd21);
        check_pins("long frame");
        send(2 * FRAME, T2B, 6'd21);
        check_pins("double-length frame");
        send(FRAME, 3'd5, 6'd21);
        check_pins("unused address");

        // A frame during reset, and one that reset ends halfway through
        rst_n = 1'b0;
        expect_reset();
        send(FRAME, T1A, 6'd9);
        check_pins("frame during reset");
        fork
            send(FRAME + 3, T1B, 6'd9);
            begin
                repeat (3) @(negedge clk);
                rst_n = 1'b1;
            end
        join
        check_pins("frame across the end of reset");
        write_checked(T2A, 6'd9);
        write_checked(T2A, 6'd32);

        check(moved_in_frame == 0, $sformatf("codes moved %0d times during frames", moved_in_frame));

        // Decisions of the model at mid-scale, then one amplifier far off
        // balance each way, then mid-scale again
        if ($realtime < SETTLE_NS) #(SETTLE_NS - $realtime);
        expect_reset();
        check_pins("before the decision checks");

        count_errors(errors1, errors2);
        check(errors1 == 0 && errors2 == 0,
              $sformatf("mid-scale: %0d and %0d errors", errors1, errors2));

        write_checked(T1A, 6'd0);
        write_checked(T1B, 6'd63);
        count_errors(errors1, errors2);
        check(errors1 >= WINDOW / 8 && errors2 == 0,
              $sformatf("amplifier 1 at (0, 63): %0d and %0d errors", errors1, errors2));

        write_checked(T1A, 6'd32);
        write_checked(T1B, 6'd32);
        count_errors(errors1, errors2);
        check(errors1 == 0 && errors2 == 0,
              $sformatf("amplifier 1 back at mid-scale: %0d and %0d errors", errors1, errors2));

        write_checked(T2A, 6'd63);
        write_checked(T2B, 6'd0);
        count_errors(errors1, errors2);
        check(errors1 == 0 && errors2 >= WINDOW / 8,
              $sformatf("amplifier 2 at (63, 0): %0d and %0d errors", errors1, errors2));

        write_checked(T2A, 6'd32);
        write_checked(T2B, 6'd32);
        count_errors(errors1, errors2);
        check(errors1 == 0 && errors2 == 0,
              $sformatf("amplifier 2 back at mid-scale: %0d and %0d errors", errors1, errors2));

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

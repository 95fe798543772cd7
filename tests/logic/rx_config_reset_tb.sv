// ----------------------------------------------------------------------------
// rx_config_reset_tb.sv: unknown outputs of rx_config after reset
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module rx_config_reset_tb;

    logic clk = 1'b0;
    logic rst_n, cs_n, sdi;
    logic [5:0] t1a, t1b, t2a, t2b;
    logic duty0, duty1;

    rx_config config_logic (
        .clk, .rst_n, .cs_n, .sdi,
        .t1a, .t1b, .t2a, .t2b, .duty0, .duty1
    );

    localparam int WIDTH = 26;

    logic [WIDTH-1:0] outputs;
    logic [WIDTH-1:0] unknown = '0;

    assign outputs = {t1a, t1b, t2a, t2b, duty1, duty0};

    // Every output bit that is x or z at any look is counted once
    task automatic look(input string when);
        for (int n = 0; n < WIDTH; n++)
            if ($isunknown(outputs[n])) unknown[n] = 1'b1;
        $display("%s: outputs %b", when, outputs);
    endtask

    // ------------------------------------------------------------------------
    // Power-up with the clock stopped, then released with the clock running
    // ------------------------------------------------------------------------

    // Reset falls from unknown rather than starting low, so that the
    // registers see a reset edge as they would at power-up. Data in is x
    // throughout.
    initial begin
        rst_n = 1'bx;
        cs_n  = 1'b1;
        sdi   = 1'bx;
        #1 rst_n = 1'b0;
        #20 look("reset, clock stopped");

        fork
            forever #5 clk = ~clk;
        join_none
        repeat (3) @(negedge clk);
        look("reset, clock running");

        rst_n = 1'b1;
        repeat (8) @(negedge clk);
        look("after reset");

        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule

// ----------------------------------------------------------------------------
// rx_config.sv: trim and duty registers behind a serial port
// ----------------------------------------------------------------------------

module rx_config (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cs_n,
    input  logic       sdi,
    output logic [5:0] t1a,
    output logic [5:0] t1b,
    output logic [5:0] t2a,
    output logic [5:0] t2b,
    output logic       duty0,
    output logic       duty1
);

    // ------------------------------------------------------------------------
    // Frame and register map
    // ------------------------------------------------------------------------

    localparam int         FRAME        = 9;
    localparam logic [3:0] LONG         = 4'(FRAME + 1);

    localparam logic [2:0] ADDRESS_T1A  = 3'd0;
    localparam logic [2:0] ADDRESS_T1B  = 3'd1;
    localparam logic [2:0] ADDRESS_T2A  = 3'd2;
    localparam logic [2:0] ADDRESS_T2B  = 3'd3;
    localparam logic [2:0] ADDRESS_DUTY = 3'd4;

    localparam logic [5:0] TRIM_RESET   = 6'd32;
    localparam logic [1:0] DUTY_RESET   = 2'd1;

    // ------------------------------------------------------------------------
    // Reset synchroniser
    // ------------------------------------------------------------------------

    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // ------------------------------------------------------------------------
    // Shift register and bit count
    // ------------------------------------------------------------------------

    // The count leaves reset at LONG, so a frame whose chip select was
    // already low when reset ended is never taken. It clears only while
    // chip select is high.
    logic [FRAME-1:0] shift;
    logic [3:0]       count;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            shift <= '0;
            count <= LONG;
        end else if (cs_n) begin
            count <= '0;
        end else begin
            shift <= {shift[FRAME-2:0], sdi};
            if (count != LONG) count <= count + 4'd1;
        end

    // ------------------------------------------------------------------------
    // Registers, written on the first edge after a whole frame
    // ------------------------------------------------------------------------

    logic       write;
    logic [2:0] address;
    logic [5:0] data;
    logic [1:0] duty;

    assign write   = cs_n && count == 4'(FRAME);
    assign address = shift[FRAME-1:6];
    assign data    = shift[5:0];

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            t1a  <= TRIM_RESET;
            t1b  <= TRIM_RESET;
            t2a  <= TRIM_RESET;
            t2b  <= TRIM_RESET;
            duty <= DUTY_RESET;
        end else if (write) begin
            case (address)
                ADDRESS_T1A:  t1a  <= data;
                ADDRESS_T1B:  t1b  <= data;
                ADDRESS_T2A:  t2a  <= data;
                ADDRESS_T2B:  t2b  <= data;
                ADDRESS_DUTY: duty <= data[1:0];
                default:      ;
            endcase
        end

    assign duty0 = duty[0];
    assign duty1 = duty[1];

endmodule

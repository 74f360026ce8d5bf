// kirtrim trim register
`timescale 1ns / 1ps

module kirtrim_reg (
    input  logic       SCK,
    input  logic       SDI,
    output logic       SDO,
    input  logic       LOAD,
    input  logic       RST_N,
    output logic [7:0] D
);

    logic [7:0] shift;

    // Shift MSB first. The word holds still while LOAD is high, so that one SCK edge with LOAD
    // high copies exactly the eight bits shifted before it.
    always_ff @(posedge SCK or negedge RST_N)
        if (!RST_N)
            shift <= 8'h00;
        else if (!LOAD)
            shift <= {shift[6:0], SDI};

    // load the code, mid-scale after reset
    always_ff @(posedge SCK or negedge RST_N)
        if (!RST_N)
            D <= 8'h80;
        else if (LOAD)
            D <= shift;

    // daisy chain
    assign SDO = shift[7];

endmodule

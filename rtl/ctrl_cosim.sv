`timescale 1ns/1ps

// Vector ports for d_cosim, first listed node on the top bit
module ctrl_cosim (
    input  logic [3:0]  inputs,
    output logic [14:0] outputs
);

    logic pd;
    logic rsel;
    logic rrst;

    ctrl control (
        .clk   (inputs[3]),
        .rst_n (inputs[2]),
        .start (inputs[1]),
        .cmp   (inputs[0]),
        .pd    (pd),
        .smp   (outputs[13]),
        .az    (outputs[12]),
        .rsel  (rsel),
        .en    (outputs[10]),
        .rrst  (rrst),
        .ready (outputs[8]),
        .data  (outputs[7:0])
    );

    // d_cosim holds every output low until its first step, which the
    // operating point sees. pd, rsel and rrst reset high, so they leave here
    // inverted and the netlist inverts them back.
    assign outputs[14] = ~pd;
    assign outputs[11] = ~rsel;
    assign outputs[9]  = ~rrst;

endmodule

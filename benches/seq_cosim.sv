`timescale 1ns / 1ps

// top for d_cosim, which takes its time unit from the top module
module seq_cosim (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    output logic bias_en,
    output logic trig_en,
    output logic rdy
);

  rieta_seq sequencer (.*);

endmodule

`timescale 1ns/1ps

// d_cosim maps its input and output lists onto these ports in declaration
// order, each vector MSB first, so the port order is part of the interface
module rp_logic_cosim (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        range,
    input  logic [8:0]  cycles,
    input  logic [4:0]  sel,
    input  logic [16:0] ro,
    output logic [15:0] resp,
    output logic        done,
    output logic        sat,
    output logic [11:0] count,
    output logic        bias_en,
    output logic        ring_en,
    output logic        range_hi
);

    rp_logic logic_top (.*);

endmodule

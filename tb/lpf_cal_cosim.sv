// One input and one output vector around lpf_cal, for ngspice's d_cosim.
`timescale 1ns / 1ps
module lpf_cal_cosim (
    input  logic [3:0]  in_bus,   // {rst_n, clk, comp, pd_req}
    output logic [12:0] out_bus   // {trim[4:0], cal_en, cal_rst, chop, comp_clk, sample, done, pd, ready}
);
    lpf_cal calibration (
        .clk      (in_bus[2]),
        .rst_n    (in_bus[3]),
        .comp     (in_bus[1]),
        .pd_req   (in_bus[0]),
        .trim     (out_bus[12:8]),
        .cal_en   (out_bus[7]),
        .cal_rst  (out_bus[6]),
        .chop     (out_bus[5]),
        .comp_clk (out_bus[4]),
        .sample   (out_bus[3]),
        .done     (out_bus[2]),
        .pd       (out_bus[1]),
        .ready    (out_bus[0])
    );
endmodule

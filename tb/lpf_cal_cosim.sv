// One input and one output vector around lpf_cal for ngspice's d_cosim, with the logic's 1 MHz clock made here.
`timescale 1ns / 1ps
module lpf_cal_cosim (
    input  logic [2:0]  in_bus,   // {rst_n, comp, pd_req}
    output logic [13:0] out_bus   // {trim[4:0], cal_en, cal_rst, chop, comp_clk, sample, done, pd, ready, mark}
);
    localparam realtime PERIOD = 1000.0;

    logic    clk = 1'b0;
    realtime phase;
    logic    mark = 1'b0;   // toggles once at every instant at which the lines change
    realtime marked = -1.0;

    // CLOCK
    // The deck sets the place of the rising edges in each period with +clock_phase_ns, because d_cosim
    // hands every output change to the analog side its own delay later.
    initial begin
        if (!$value$plusargs("clock_phase_ns=%f", phase) || phase < 0.0 || phase >= PERIOD)
            $fatal(1, "lpf_cal_cosim needs +clock_phase_ns=N with 0 <= N < %0.1f", PERIOD);
        #(phase);
        forever begin
            clk = 1'b1;
            #(PERIOD / 2) clk = 1'b0;
            #(PERIOD / 2);
        end
    end

    // EDGE MARK
    always @(out_bus[13:1])
        if ($realtime != marked) begin
            marked = $realtime;
            mark = ~mark;
        end
    assign out_bus[0] = mark;

    lpf_cal calibration (
        .clk      (clk),
        .rst_n    (in_bus[2]),
        .comp     (in_bus[1]),
        .pd_req   (in_bus[0]),
        .trim     (out_bus[13:9]),
        .cal_en   (out_bus[8]),
        .cal_rst  (out_bus[7]),
        .chop     (out_bus[6]),
        .comp_clk (out_bus[5]),
        .sample   (out_bus[4]),
        .done     (out_bus[3]),
        .pd       (out_bus[2]),
        .ready    (out_bus[1])
    );
endmodule

// Reset of lpf_cal with its other inputs unknown, then known, counting output bits at X or Z.
`timescale 1ns / 1ps
module lpf_cal_reset;

    localparam int PERIOD = 1000;
    localparam int RELEASE_DELAY = 5;     // after a falling clk edge, as in tb/calibrate.sp
    localparam int OUTPUT_BITS = 13;

    logic       clk;
    logic       rst_n;
    logic       comp;
    logic       pd_req;
    logic [4:0] trim;
    logic       cal_en;
    logic       cal_rst;
    logic       chop;
    logic       comp_clk;
    logic       sample;
    logic       done;
    logic       pd;
    logic       ready;
    int         unknown_total = 0;

    lpf_cal dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .comp     (comp),
        .pd_req   (pd_req),
        .trim     (trim),
        .cal_en   (cal_en),
        .cal_rst  (cal_rst),
        .chop     (chop),
        .comp_clk (comp_clk),
        .sample   (sample),
        .done     (done),
        .pd       (pd),
        .ready    (ready)
    );

    task automatic check(input string when);
        logic [OUTPUT_BITS-1:0] outputs;
        int                     unknown;
        outputs = {trim, cal_en, cal_rst, chop, comp_clk, sample, done, pd, ready};
        unknown = 0;
        for (int i = 0; i < OUTPUT_BITS; i++)
            if ($isunknown(outputs[i])) unknown++;
        unknown_total += unknown;
        $display("%s: %0d of %0d output bits unknown (trim %b cal_en %b cal_rst %b chop %b comp_clk %b sample %b done %b pd %b ready %b)",
                 when, unknown, OUTPUT_BITS, trim, cal_en, cal_rst, chop, comp_clk, sample, done, pd, ready);
    endtask

    initial begin
        // INPUTS UNKNOWN
        // rst_n starts at X as well, so that its fall is an event the flops see.
        clk    = 1'bx;
        comp   = 1'bx;
        pd_req = 1'bx;
        rst_n = 1'bx;
        #(PERIOD / 100) rst_n = 1'b0;
        #(PERIOD / 10) check("in reset, clk, comp and pd_req at X");

        // INPUTS KNOWN
        comp   = 1'b0;
        pd_req = 1'b0;
        clk    = 1'b0;
        repeat (3) begin
            #(PERIOD / 2) clk = 1'b1;
            #(PERIOD / 2) clk = 1'b0;
        end
        check("in reset, clk running, comp and pd_req low");

        #(RELEASE_DELAY) rst_n = 1'b1;
        #(PERIOD / 2 - RELEASE_DELAY) clk = 1'b1;
        #(PERIOD / 100) check("after the first clock edge following release");

        $display("unknown_outputs = %0d", unknown_total);
        $finish;
    end

endmodule

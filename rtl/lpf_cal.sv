// Successive-approximation trim of the bias resistor from replica comparisons, with power-down and a ready flag.
module lpf_cal #(
    parameter int INTEGRATE_CYCLES = 64,
    parameter int COMPARE_CYCLES   = 2,
    parameter int READY_CYCLES     = 250   // bias wake from power-down at slow, with margin
) (
    input  logic       clk,
    input  logic       rst_n,     // asynchronous assert, released in step with clk
    input  logic       comp,      // 1: replica gm below target
    input  logic       pd_req,    // power-down request, asynchronous
    output logic [4:0] trim,
    output logic       cal_en,
    output logic       cal_rst,   // precharge C_cal
    output logic       chop,
    output logic       comp_clk,
    output logic       sample,    // compare phase: replica held, comparator on C_cal
    output logic       done,
    output logic       pd,        // analog power-down
    output logic       ready      // code valid and bias settled
);

    localparam logic [4:0] RESET_CODE = 5'b10000;

    logic [1:0] reset_sync;
    logic       reset_n;
    logic [1:0] pd_sync;
    logic       pd_next;
    logic [8:0] wake;          // cycles left until the bias is taken as settled
    logic [8:0] wake_next;
    logic       hold;          // search held at its start in pd and while the bias wakes
    logic [6:0] cycle;
    logic [2:0] bit_index;
    logic [4:0] code;
    logic [6:0] cycle_next;
    logic [2:0] bit_next;
    logic       done_next;
    logic       trial_end;

    // Settle cycles per trial. The first trial keeps the reset code, which has been applied
    // since power-up, so it only needs C_cal precharged again; its cycles go to the trials
    // with the largest current steps (8 and 4 LSB), whose bias chain needs about 20 us.
    function automatic logic [6:0] settle_cycles(input logic [2:0] trial_bit);
        case (trial_bit)
            3'd4:    return 7'd4;
            3'd3:    return 7'd22;
            3'd2:    return 7'd16;
            default: return 7'd12;
        endcase
    endfunction

    function automatic logic [6:0] trial_cycles(input logic [2:0] trial_bit);
        return settle_cycles(trial_bit) + 7'(INTEGRATE_CYCLES + COMPARE_CYCLES);
    endfunction

    // RESET SYNCHRONISER
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end
    assign reset_n = reset_sync[1];

    // POWER-DOWN
    // Reset clears the request path, so the macro is powered through reset and its bias has
    // settled when the search starts, as at power-up. The path leaves reset with the search,
    // so pd never meets the phase outputs' reset values. The wake count starts when pd falls.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) pd_sync <= 2'b00;
        else        pd_sync <= {pd_sync[0], pd_req};
    end
    assign pd      = pd_sync[1];
    assign pd_next = pd_sync[0];

    always_comb begin
        if (pd_next)        wake_next = 9'(READY_CYCLES);
        else if (wake != 0) wake_next = wake - 9'd1;
        else                wake_next = '0;
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            wake  <= '0;
            ready <= 1'b0;
        end else begin
            wake  <= wake_next;
            ready <= done_next && !pd_next && wake == 0;
        end
    end

    // SEARCH
    // A search cut by pd starts again from the reset code once the bias has woken.
    assign hold = pd_next || wake != 0;

    always_comb begin
        trial_end  = !done && !hold && cycle == trial_cycles(bit_index) - 7'd1;
        done_next  = done || (trial_end && bit_index == 3'd0);
        cycle_next = (done || hold || trial_end) ? 7'd0 : cycle + 7'd1;
        if (!done && hold)                   bit_next = 3'd4;
        else if (trial_end && bit_index != 0) bit_next = bit_index - 3'd1;
        else                                 bit_next = bit_index;
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            cycle     <= '0;
            bit_index <= 3'd4;
            code      <= RESET_CODE;
            done      <= 1'b0;
        end else begin
            cycle     <= cycle_next;
            bit_index <= bit_next;
            done      <= done_next;
            if (!done && hold) begin
                code <= RESET_CODE;
            end else if (trial_end) begin
                code[bit_index] <= ~comp;
                if (bit_index != 3'd0) code[bit_index - 1] <= 1'b1;
            end
        end
    end

    // PHASE OUTPUTS
    // Registered from the next count, so the window edges leave on clock edges exactly 64 periods apart.
    logic [6:0] integrate_start;
    logic       active_next;
    assign integrate_start = settle_cycles(bit_next);
    assign active_next     = !done_next && !pd_next;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            cal_rst  <= 1'b1;
            chop     <= 1'b0;
            sample   <= 1'b0;
            comp_clk <= 1'b0;
        end else begin
            cal_rst  <= active_next && cycle_next < integrate_start;
            chop     <= active_next && cycle_next >= integrate_start + 7'(INTEGRATE_CYCLES / 2)
                        && cycle_next < integrate_start + 7'(INTEGRATE_CYCLES);
            sample   <= active_next && cycle_next >= integrate_start + 7'(INTEGRATE_CYCLES);
            comp_clk <= active_next && cycle_next == trial_cycles(bit_next) - 7'd1;
        end
    end

    assign trim   = code;
    assign cal_en = !done && !pd;

endmodule

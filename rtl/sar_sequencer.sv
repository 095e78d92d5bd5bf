// SAR sequencer of DANSAR. A conversion takes 16 clock cycles: we sample in
// cycles 0 and 1, try bits 9 down to 0 in cycles 2 to 11 and present the code in
// cycle 12. With cal_en high we run trim measurements back to back instead: each
// samples S0 in cycle 0, opens the plates in cycle 1, switches to S1 in cycle 2,
// fires the difference over as many high phases as it needs and strobes once at
// the end of the last one. The decision goes to cal_out on the next rising edge,
// which also starts the next measurement. In both modes the ci-cells fire the
// change in the total count that the DAC state calls for.

`timescale 1ns / 1ps

module sar_sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        comp,
    input  logic [24:0] trim,
    input  logic        cal_en,
    input  logic [2:0]  cal_bit,
    input  logic        cal_dir,
    input  logic [6:0]  cal_count,
    output logic        sample,
    output logic        track,
    output logic [10:0] dacp,
    output logic [10:0] dacn,
    output logic [4:0]  firep,
    output logic [4:0]  firen,
    output logic        halfp,
    output logic        halfn,
    output logic        comp_en,
    output logic [9:0]  code,
    output logic        valid,
    output logic        cal_out
);

    localparam logic [3:0] FIRST_TRIAL = 4'd2;
    localparam logic [3:0] LAST_TRIAL  = 4'd11;
    localparam logic [3:0] RESULT      = 4'd12;
    localparam logic [3:0] TRIM_SWITCH = 4'd2;

    // Signed count of MSB-side bit 5 + index
    function automatic logic signed [9:0] count_of(input logic [24:0] counts, input int index);
        return 10'(signed'(counts[5 * index +: 5]));
    endfunction

    // Total count called for by a DAC state
    function automatic logic signed [9:0] total(input logic [24:0] counts, input logic [10:0] state);
        logic signed [9:0] sum;
        sum = '0;
        for (int index = 0; index < 5; index++)
            if (state[6 + index])
                sum = sum + count_of(counts, index);
        return sum;
    endfunction

    // Trim states, dacp[k + 1] for bit k and dacp[0] for the redundant unit
    function automatic logic [10:0] lower_state(input logic [2:0] select);
        return (select <= 3'd4) ? 11'((12'd1 << (select + 6)) - 12'd1) : 11'd0;
    endfunction

    function automatic logic [10:0] upper_state(input logic [2:0] select);
        return (select <= 3'd4) ? 11'(12'd1 << (select + 6)) : 11'd0;
    endfunction

    // SAR register after the decision on bit (13 - step) and the trial of bit (11 - step)
    function automatic logic [10:0] trial_state(input logic [10:0] state, input logic [3:0] step,
                                                input logic decision);
        logic [10:0] next;
        next = state;
        if (step == 4'd2)
            next = 11'b100_0000_0000;
        else begin
            next[13 - step] = decision;
            if (step <= 4'd11)
                next[12 - step] = 1'b1;
        end
        return next;
    endfunction

    function automatic logic [8:0] magnitude(input logic signed [9:0] value);
        return (value < 0) ? 9'(-value) : 9'(value);
    endfunction

    function automatic logic [4:0] burst(input logic [7:0] count);
        return (count > 8'd31) ? 5'd31 : 5'(count);
    endfunction

    // Enables in the order {firep, firen, halfp, halfn}
    function automatic logic [11:0] enables(input logic [4:0] groups, input logic half,
                                            input logic negative);
        return negative ? {5'd0, groups, 1'b0, half} : {groups, 5'd0, half, 1'b0};
    endfunction

    // Conversion state
    logic [3:0]        cycle;
    logic              started;
    logic              trim_mode;
    logic [24:0]       counts;
    logic [2:0]        select;
    logic              direction;
    logic [6:0]        offset_count;
    logic [10:0]       state;
    logic signed [9:0] fired;
    logic [6:0]        pending;
    logic              pending_n;

    // Fire enables as rise and fall halves of a dual-edge register, in the order
    // {firep, firen, halfp, halfn}
    logic [11:0] fire_next;
    logic [11:0] fire_rise;
    logic [11:0] fire_fall;

    logic              decided;
    logic              restart;
    logic [3:0]        step;
    logic              mode_next;
    logic [24:0]       counts_next;
    logic [2:0]        select_next;
    logic              direction_next;
    logic [6:0]        offset_next;
    logic [10:0]       state_next;
    logic signed [9:0] fired_next;
    logic [6:0]        pending_next;
    logic              pending_n_next;
    logic              sample_next;
    logic              track_next;
    logic              comp_en_next;
    logic [9:0]        code_next;
    logic              valid_next;
    logic              cal_out_next;
    logic signed [9:0] target;
    logic signed [9:0] difference;
    logic [8:0]        amount;

    // Next state
    always_comb begin
        // A measurement ends on the edge that takes its decision. Reset, a change of
        // cal_en and, in trim mode, a new cal_bit or cal_dir restart the frame at once.
        decided = trim_mode && comp_en;
        restart = !started || (cal_en != trim_mode) || decided
                || (trim_mode && (cal_bit != select || cal_dir != direction));
        step    = restart ? 4'd0 : cycle + 4'd1;

        // Pins are taken at the start of a frame. cal_count is taken only when the
        // difference is fired, so it can be set during the sampling cycle of the
        // measurement that follows a decision.
        if (step == 4'd0) begin
            mode_next      = cal_en;
            counts_next    = trim;
            select_next    = cal_bit;
            direction_next = cal_dir;
        end else begin
            mode_next      = trim_mode;
            counts_next    = counts;
            select_next    = select;
            direction_next = direction;
        end
        offset_next = (mode_next && step == TRIM_SWITCH) ? cal_count : offset_count;

        state_next     = state;
        fired_next     = fired;
        pending_next   = '0;
        pending_n_next = pending_n;
        fire_next      = '0;
        sample_next    = mode_next ? (step == 4'd0) : (step <= 4'd1);
        track_next     = (step <= 4'd1) && !mode_next;
        comp_en_next   = 1'b0;
        code_next      = code;
        valid_next     = 1'b0;
        cal_out_next   = cal_out;
        target         = '0;
        difference     = '0;
        amount         = '0;

        if (!mode_next) begin
            // Normal conversion
            if (step < FIRST_TRIAL) begin
                state_next = '0;
                fired_next = '0;
            end else if (step <= RESULT) begin
                state_next = trial_state(state, step, comp);
                target     = total(counts_next, state_next);
                difference = target - fired;
                amount     = magnitude(difference);
                fired_next = target;

                // One update changes at most two counts, so it never needs more than
                // the 31 cells of one phase
                fire_next    = enables(5'(amount), 1'b0, difference < 0);
                comp_en_next = (step <= LAST_TRIAL);
                if (step == RESULT) begin
                    code_next  = 10'(state_next >> 1);
                    valid_next = 1'b1;
                end
            end
        end else begin
            // Trim measurement
            if (step < TRIM_SWITCH) begin
                state_next = direction_next ? upper_state(select_next) : lower_state(select_next);
                fired_next = total(counts_next, state_next);
            end else if (step == TRIM_SWITCH) begin
                state_next = direction_next ? lower_state(select_next) : upper_state(select_next);
                target     = total(counts_next, state_next);
                difference = 10'sd2 * (target - fired)
                           + (direction_next ? -10'(signed'(offset_next)) : 10'(signed'(offset_next)));
                amount     = magnitude(difference);
                fired_next = target;
                pending_n_next = difference < 0;
                pending_next   = 7'(amount >> 1) - 7'(burst(8'(amount >> 1)));
                fire_next      = enables(burst(8'(amount >> 1)), 1'(amount), pending_n_next);
                comp_en_next   = (pending_next == '0);
            end else if (pending != '0) begin
                pending_next = pending - 7'(burst(8'(pending)));
                fire_next    = enables(burst(8'(pending)), 1'b0, pending_n);
                comp_en_next = (pending_next == '0);
            end
        end

        // Decision of the strobe in the cycle before
        if (decided && cal_en)
            cal_out_next = comp;
    end

    // Registers on the rising edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle        <= '0;
            started      <= 1'b0;
            trim_mode    <= 1'b0;
            counts       <= '0;
            select       <= 3'd7;
            direction    <= 1'b0;
            offset_count <= '0;
            state        <= '0;
            fired        <= '0;
            pending      <= '0;
            pending_n    <= 1'b0;
            fire_rise    <= '0;
            sample       <= 1'b1;
            track        <= 1'b1;
            comp_en      <= 1'b0;
            code         <= '0;
            valid        <= 1'b0;
            cal_out      <= 1'b0;
        end else begin
            cycle        <= step;
            started      <= 1'b1;
            trim_mode    <= mode_next;
            counts       <= counts_next;
            select       <= select_next;
            direction    <= direction_next;
            offset_count <= offset_next;
            state        <= state_next;
            fired        <= fired_next;
            pending      <= pending_next;
            pending_n    <= pending_n_next;
            fire_rise    <= fire_next ^ fire_fall;
            sample       <= sample_next;
            track        <= track_next;
            comp_en      <= comp_en_next;
            code         <= code_next;
            valid        <= valid_next;
            cal_out      <= cal_out_next;
        end
    end

    // The falling edge clears every enable. The XOR pair changes one flop per
    // edge, so an enable is glitch-free and low at every rising edge.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            fire_fall <= '0;
        else
            fire_fall <= fire_rise;
    end

    assign {firep, firen, halfp, halfn} = fire_rise ^ fire_fall;
    assign dacp = state;
    assign dacn = ~state;

endmodule

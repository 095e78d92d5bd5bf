// Self-checking testbench for sar_sequencer

`timescale 1ns / 1ps

module tb_sequencer;

    localparam real HALF_PERIOD = 312.5;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        comp;
    logic [24:0] trim;
    logic        cal_en;
    logic [2:0]  cal_bit;
    logic        cal_dir;
    logic [6:0]  cal_count;
    logic        sample;
    logic        track;
    logic [10:0] dacp;
    logic [10:0] dacn;
    logic [4:0]  firep;
    logic [4:0]  firen;
    logic        halfp;
    logic        halfn;
    logic        comp_en;
    logic [9:0]  code;
    logic        valid;
    logic        cal_out;

    sar_sequencer dut (.*);

    int passed = 0;
    int failed = 0;
    int edges = 0;
    int enable_violations = 0;
    int unknown_violations = 0;
    bit clock_running = 1'b0;

    task automatic check(input bit condition, input string name);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %0t ns: %s", $time, name);
        end
    endtask

    function automatic int unknown_bits();
        logic [55:0] outputs;
        int count;
        outputs = {sample, track, dacp, dacn, firep, firen, halfp, halfn, comp_en, code, valid, cal_out};
        count = 0;
        for (int index = 0; index < 56; index++)
            if ($isunknown(outputs[index]))
                count++;
        return count;
    endfunction

    function automatic bit any_enable();
        return (firep != 0) || (firen != 0) || halfp || halfn;
    endfunction

    // Clock, with the enable check just ahead of every rising edge
    initial begin
        wait (clock_running);
        forever begin
            #(HALF_PERIOD);
            if (any_enable() !== 1'b0)
                enable_violations++;
            clk = 1'b1;
            edges++;
            #(HALF_PERIOD);
            clk = 1'b0;
        end
    end

    // Enables stay low through every low phase
    always @(firep or firen or halfp or halfn)
        if (!clk && any_enable() !== 1'b0)
            enable_violations++;

    always @(posedge clk) begin
        #1;
        if (rst_n === 1'b1 && unknown_bits() != 0)
            unknown_violations++;
    end

    // Comparator model: strobed on the falling edge while enabled
    real input_code = 0.0;
    int  trim_threshold = 0;
    int  net_half_counts = 0;

    always @(negedge clk)
        if (comp_en === 1'b1) begin
            if (cal_en)
                comp <= (net_half_counts <= trim_threshold);
            else
                comp <= (input_code >= real'(dacp >> 1));
        end

    // Charge bookkeeping in half counts, P side positive
    always @(posedge clk) begin
        #2;
        if (sample)
            net_half_counts = 0;
        net_half_counts += 2 * int'(firep) + int'(halfp) - 2 * int'(firen) - int'(halfn);
    end

    // Reference rule
    function automatic int count_of(input logic [24:0] counts, input int bit_index);
        logic signed [4:0] value;
        value = counts[5 * (bit_index - 5) +: 5];
        return int'(value);
    endfunction

    function automatic int total(input logic [24:0] counts, input logic [10:0] state);
        int sum = 0;
        for (int bit_index = 5; bit_index <= 9; bit_index++)
            if (state[bit_index + 1])
                sum += count_of(counts, bit_index);
        return sum;
    endfunction

    function automatic logic [24:0] pack_counts(input int c5, input int c6, input int c7, input int c8,
                                                input int c9);
        return {5'(c9), 5'(c8), 5'(c7), 5'(c6), 5'(c5)};
    endfunction

    // One frame, outputs recorded 1 ns after each rising edge
    logic [10:0] seen_dacp [16];
    logic [10:0] seen_dacn [16];
    logic [4:0]  seen_firep [16];
    logic [4:0]  seen_firen [16];
    logic        seen_halfp [16];
    logic        seen_halfn [16];
    logic        seen_sample [16];
    logic        seen_track [16];
    logic        seen_comp_en [16];
    logic        seen_valid [16];
    logic [9:0]  seen_code [16];
    logic        seen_cal_out [16];
    logic        strobe_decision;

    int frame_last;

    // Outputs of one cycle, read 1 ns after its rising edge
    task automatic capture(input int cycle);
        seen_dacp[cycle]    = dacp;
        seen_dacn[cycle]    = dacn;
        seen_firep[cycle]   = firep;
        seen_firen[cycle]   = firen;
        seen_halfp[cycle]   = halfp;
        seen_halfn[cycle]   = halfn;
        seen_sample[cycle]  = sample;
        seen_track[cycle]   = track;
        seen_comp_en[cycle] = comp_en;
        seen_valid[cycle]   = valid;
        seen_code[cycle]    = code;
        seen_cal_out[cycle] = cal_out;
        if (comp_en === 1'b1)
            @(negedge clk) #1 strobe_decision = comp;
    endtask

    task automatic record_cycle(input int cycle);
        @(posedge clk);
        #1;
        capture(cycle);
    endtask

    task automatic record_frame(input int first = 0, input int last = 15);
        for (int cycle = first; cycle <= last; cycle++)
            record_cycle(cycle);
    endtask

    // Normal conversion against the ideal comparator
    task automatic check_conversion(input real level, input logic [24:0] counts, input string name);
        int expected_code;
        logic [10:0] expected [16];
        int previous;
        int difference;
        bit fire_ok;

        expected_code = (level < 0.0) ? 0 : (level >= 1024.0) ? 1023 : int'($floor(level));
        for (int cycle = 0; cycle < 16; cycle++) begin
            if (cycle < 2)
                expected[cycle] = '0;
            else if (cycle <= 11)
                expected[cycle] = 11'(((expected_code >> (11 - cycle)) | 1) << (12 - cycle));
            else
                expected[cycle] = 11'(expected_code << 1);
        end

        fire_ok = 1'b1;
        previous = 0;
        for (int cycle = 0; cycle < 16; cycle++) begin
            if (seen_dacp[cycle] !== expected[cycle] || seen_dacn[cycle] !== ~expected[cycle]) begin
                check(1'b0, $sformatf("%s: cycle %0d array %b", name, cycle, seen_dacp[cycle]));
                return;
            end
            difference = (cycle < 2) ? 0 : total(counts, expected[cycle]) - previous;
            if (cycle >= 2)
                previous = total(counts, expected[cycle]);
            if (seen_firep[cycle] !== 5'(difference > 0 ? difference : 0) ||
                seen_firen[cycle] !== 5'(difference < 0 ? -difference : 0) ||
                seen_halfp[cycle] !== 1'b0 || seen_halfn[cycle] !== 1'b0) begin
                fire_ok = 1'b0;
                $display("  %s: cycle %0d fired P %0d N %0d, expected difference %0d", name, cycle,
                         seen_firep[cycle], seen_firen[cycle], difference);
            end
        end

        check(seen_code[12] == 10'(expected_code), $sformatf("%s: code %0d, expected %0d", name,
              seen_code[12], expected_code));
        check(fire_ok, {name, ": fired differences"});
        check(seen_valid[12] == 1'b1 && seen_valid[11] == 1'b0 && seen_valid[13] == 1'b0,
              {name, ": valid in cycle 12 alone"});
        check(seen_code[15] == seen_code[12], {name, ": code held"});
        check(seen_sample[0] && seen_sample[1] && seen_track[0] && seen_track[1] && !seen_sample[2]
              && !seen_track[2], {name, ": sample and track in cycles 0 and 1"});
        begin
            bit strobes_ok = 1'b1;
            for (int cycle = 0; cycle < 16; cycle++)
                if (seen_comp_en[cycle] !== (cycle >= 2 && cycle <= 11))
                    strobes_ok = 1'b0;
            check(strobes_ok, {name, ": comp_en in cycles 2 to 11"});
        end
    endtask

    task automatic convert(input real level, input string name);
        input_code = level;
        record_frame();
        check_conversion(level, trim, name);
    endtask

    // Expected trim frame
    task automatic expect_trim(input logic [24:0] counts, input int select, input bit reverse,
                               input int offset, output logic [10:0] first, output logic [10:0] second,
                               output int half_counts);
        logic [10:0] lower;
        logic [10:0] upper;
        if (select <= 4) begin
            lower = 11'((1 << (select + 6)) - 1);
            upper = 11'(1 << (select + 6));
        end else begin
            lower = '0;
            upper = '0;
        end
        first  = reverse ? upper : lower;
        second = reverse ? lower : upper;
        half_counts = 2 * (total(counts, second) - total(counts, first)) + (reverse ? -offset : offset);
    endtask

    // Trim frame from the given cycle on, up to and including its decision edge,
    // which is cycle 0 of the next frame
    task automatic run_trim_frame(input int first = 1);
        int cycle;
        cycle = first - 1;
        while (seen_comp_en[cycle] !== 1'b1 && cycle < 12) begin
            cycle++;
            record_cycle(cycle);
        end
        record_cycle(cycle + 1);
        frame_last = cycle + 1;
    endtask

    task automatic wait_frame_start();
        do begin
            @(posedge clk);
            #1;
        end while (sample !== 1'b1);
        capture(0);
    endtask

    // Checks the frame just recorded
    task automatic check_trim_frame(input logic [24:0] counts, input int select, input bit reverse,
                                    input int offset, input string name);
        logic [10:0] first;
        logic [10:0] second;
        int half_counts;
        int remaining;
        int burst;
        int strobe;
        bit ok;

        expect_trim(counts, select, reverse, offset, first, second, half_counts);
        remaining = (half_counts < 0 ? -half_counts : half_counts) / 2;
        strobe = 2 + (remaining > 0 ? (remaining - 1) / 31 : 0);
        check(frame_last == strobe + 1, $sformatf("%s: decision edge %0d cycles after the frame start",
              name, frame_last));

        ok = seen_sample[0] && seen_sample[frame_last];
        for (int cycle = 0; cycle < frame_last; cycle++)
            ok &= !seen_track[cycle] && (cycle == 0 || !seen_sample[cycle]);
        check(ok, {name, ": sample in cycle 0 and at the decision edge, track low"});

        ok = seen_dacp[0] == first && seen_dacp[1] == first;
        for (int cycle = 2; cycle < frame_last; cycle++)
            ok &= seen_dacp[cycle] == second;
        for (int cycle = 0; cycle < frame_last; cycle++)
            ok &= seen_dacn[cycle] == ~seen_dacp[cycle];
        check(ok, $sformatf("%s: S0 %b then S1 %b", name, first, second));

        ok = 1'b1;
        for (int cycle = 0; cycle < frame_last; cycle++) begin
            burst = (cycle >= 2) ? (remaining > 31 ? 31 : remaining) : 0;
            remaining -= burst;
            if (seen_firep[cycle] !== 5'(half_counts > 0 ? burst : 0) ||
                seen_firen[cycle] !== 5'(half_counts < 0 ? burst : 0) ||
                seen_halfp[cycle] !== (cycle == 2 && half_counts > 0 && half_counts % 2 != 0) ||
                seen_halfn[cycle] !== (cycle == 2 && half_counts < 0 && half_counts % 2 != 0)) begin
                ok = 1'b0;
                $display("  %s: cycle %0d P %0d/%0d N %0d/%0d for %0d half counts", name, cycle,
                         seen_firep[cycle], seen_halfp[cycle], seen_firen[cycle], seen_halfn[cycle],
                         half_counts);
            end
        end
        check(ok && remaining == 0, $sformatf("%s: %0d half counts fired", name, half_counts));

        ok = 1'b1;
        for (int cycle = 0; cycle < frame_last; cycle++)
            ok &= seen_comp_en[cycle] == (cycle == strobe);
        check(ok, $sformatf("%s: comp_en in cycle %0d alone", name, strobe));

        ok = 1'b1;
        for (int cycle = 1; cycle < frame_last; cycle++)
            ok &= seen_cal_out[cycle] === seen_cal_out[0];
        ok &= seen_cal_out[frame_last] === strobe_decision;
        check(ok, $sformatf("%s: cal_out from the cycle-%0d strobe at the decision edge", name, strobe));
    endtask

    // A measurement on the next frame that starts after the pins are set
    task automatic measure(input int select, input bit reverse, input int offset, input string name);
        cal_bit   = 3'(select);
        cal_dir   = reverse;
        cal_count = 7'(offset);
        wait_frame_start();
        run_trim_frame();
        check_trim_frame(trim, select, reverse, offset, name);
    endtask

    // A measurement on the frame that the last decision edge started, with cal_count
    // set during its sampling cycle, as the trim bench runs a search
    task automatic measure_next(input int offset, input string name);
        capture(0);
        cal_count = 7'(offset);
        run_trim_frame();
        check_trim_frame(trim, cal_bit, cal_dir, offset, name);
    endtask

    // Strobe after the given number of firing phases, with the comparator enabled nowhere else
    task automatic expect_phases(input int phases, input string name);
        bit ok = frame_last == phases + 2;
        for (int cycle = 0; cycle < frame_last; cycle++)
            ok &= seen_comp_en[cycle] == (cycle == 1 + phases);
        check(ok, $sformatf("%s: strobe after %0d phases", name, phases));
    endtask

    // Fired cells in one cycle of the last frame
    function automatic bit fired(input int cycle, input int p_cells, input bit p_half, input int n_cells,
                                 input bit n_half);
        return seen_firep[cycle] == 5'(p_cells) && seen_halfp[cycle] == p_half
            && seen_firen[cycle] == 5'(n_cells) && seen_halfn[cycle] == n_half;
    endfunction

    initial begin
        int unknown_in_reset;
        logic decision;

        // Reset with the comparator still unknown
        rst_n     = 1'b0;
        comp      = 1'bx;
        trim      = '0;
        cal_en    = 1'b0;
        cal_bit   = 3'd7;
        cal_dir   = 1'b0;
        cal_count = '0;
        #1;
        unknown_in_reset = unknown_bits();
        check(unknown_in_reset == 0, "no unknown output in reset");
        check(sample && track && !any_enable() && dacn == 11'h7ff && !valid, "reset state");
        clock_running = 1'b1;
        #(4 * HALF_PERIOD + 100);
        rst_n = 1'b1;

        // The first edge after reset starts cycle 0
        convert(300.5, "code 300");
        convert(0.2, "code 0");
        convert(1.7, "code 1");
        convert(511.6, "code 511");
        convert(512.3, "code 512");
        convert(682.0, "code 682");
        convert(1023.9, "code 1023");

        // Conversions with counts fire each change of the total
        trim = pack_counts(3, -2, 7, -16, 15);
        convert(341.5, "code 341 with counts");
        convert(960.5, "code 960 with counts");
        convert(64.5, "code 64 with counts");
        trim = pack_counts(-16, 15, -16, 15, -16);
        convert(682.5, "code 682 with extreme counts");
        convert(341.5, "code 341 with extreme counts");

        // Offset measurement and the bits whose select acts like it
        cal_en = 1'b1;
        trim = pack_counts(3, 0, 0, 0, 0);
        measure(7, 1'b0, 9, "offset, +9");
        check(fired(2, 4, 1'b1, 0, 1'b0), "offset +9 fires 4 cells and the half cell on P");
        measure(7, 1'b1, 9, "offset reversed, +9");
        check(fired(2, 0, 1'b0, 4, 1'b1), "reversed offset +9 fires on N");
        measure(5, 1'b0, -3, "select 5");
        measure(6, 1'b0, -3, "select 6");

        // DR-1: bit 6 is searched against the trimmed bit 5
        trim_threshold = -1000;
        measure(1, 1'b0, 0, "bit 6, count 0");
        check(fired(2, 0, 1'b0, 3, 1'b0), "bit 6 at cal_count 0 fires 3 cells on N");
        check(seen_dacp[1] == 11'b000_0111_1111 && seen_dacp[2] == 11'b000_1000_0000,
              "bit 6 flips against bits 5 to 0 and the redundant unit");
        trim_threshold = 1000;
        measure_next(7, "bit 6, count 7");
        check(fired(2, 0, 1'b1, 0, 1'b0), "bit 6 at cal_count 7 fires the half cell on P");
        measure_next(-5, "bit 6, count -5");
        check(fired(2, 0, 1'b0, 5, 1'b1), "bit 6 at cal_count -5 fires 5.5 counts on N");
        measure_next(6, "bit 6, count 6");
        check(fired(2, 0, 1'b0, 0, 1'b0), "bit 6 at cal_count 6 fires nothing");

        // Reversed search negates cal_count
        measure(1, 1'b1, 0, "bit 6 reversed, count 0");
        check(fired(2, 3, 1'b0, 0, 1'b0), "reversed bit 6 at cal_count 0 fires 3 cells on P");
        measure_next(7, "bit 6 reversed, count 7");
        check(fired(2, 0, 1'b0, 0, 1'b1), "reversed bit 6 at cal_count 7 fires the half cell on N");
        measure_next(-5, "bit 6 reversed, count -5");
        check(fired(2, 5, 1'b1, 0, 1'b0), "reversed bit 6 at cal_count -5 fires 5.5 counts on P");

        // Differences over 31 cells split over up to four phases
        trim = pack_counts(-16, -16, -16, -16, 15);
        measure(4, 1'b0, 63, "bit 9, largest difference");
        check(fired(2, 31, 1'b1, 0, 1'b0) && fired(3, 31, 1'b0, 0, 1'b0) && fired(4, 31, 1'b0, 0, 1'b0)
              && fired(5, 17, 1'b0, 0, 1'b0), "221 half counts split as 31, 31, 31, 17 and a half");
        expect_phases(4, "221 half counts");
        measure(4, 1'b1, 63, "bit 9 reversed, largest difference");
        check(fired(2, 0, 1'b0, 31, 1'b1) && fired(5, 0, 1'b0, 17, 1'b0), "reversed split on N");
        expect_phases(4, "reversed 221 half counts");
        measure(4, 1'b0, -64, "bit 9, count -64");
        check(fired(2, 31, 1'b0, 0, 1'b0) && fired(3, 16, 1'b0, 0, 1'b0), "94 half counts split as 31 and 16");
        expect_phases(2, "94 half counts");
        measure_next(28, "bit 9, 93 cells");
        check(fired(4, 31, 1'b0, 0, 1'b0), "93 cells in three full phases");
        expect_phases(3, "93 cells");
        measure_next(32, "bit 9, 95 cells");
        check(fired(4, 31, 1'b0, 0, 1'b0) && fired(5, 2, 1'b0, 0, 1'b0), "95 cells end with 2 in cycle 5");
        expect_phases(4, "95 cells");
        measure(4, 1'b1, 32, "bit 9 reversed, 95 cells");
        check(fired(5, 0, 1'b0, 2, 1'b0), "reversed 95 cells end with 2 on N");
        expect_phases(4, "reversed 95 cells");
        measure(0, 1'b0, 0, "bit 5 against the LSB half");
        measure(2, 1'b1, 21, "bit 7 reversed");
        measure(3, 1'b0, -33, "bit 8");

        // The strobe follows the last firing phase
        trim = '0;
        measure(7, 1'b0, 0, "nothing fired");
        check(fired(2, 0, 1'b0, 0, 1'b0), "nothing fired in cycle 2");
        expect_phases(1, "no difference");
        measure_next(62, "31 cells");
        check(fired(2, 31, 1'b0, 0, 1'b0), "31 cells in cycle 2");
        expect_phases(1, "31 cells");
        measure_next(63, "31 cells and a half");
        expect_phases(1, "31 cells and a half");
        trim = pack_counts(1, 0, 0, 0, 0);
        measure(0, 1'b0, 62, "32 cells");
        check(fired(2, 31, 1'b0, 0, 1'b0) && fired(3, 1, 1'b0, 0, 1'b0), "32 cells split as 31 and 1");
        expect_phases(2, "32 cells");
        measure(0, 1'b1, 62, "32 cells reversed");
        check(fired(2, 0, 1'b0, 31, 1'b0) && fired(3, 0, 1'b0, 1, 1'b0), "reversed 32 cells on N");
        expect_phases(2, "reversed 32 cells");

        // Both decisions reach cal_out
        trim = '0;
        trim_threshold = 0;
        measure(2, 1'b0, 5, "decision 0");
        check(cal_out == 1'b0, "cal_out low for a positive difference");
        measure_next(-5, "decision 1");
        check(cal_out == 1'b1, "cal_out high for a negative difference");
        measure_next(5, "decision 0 again");
        check(cal_out == 1'b0, "cal_out low again in the next frame");

        // Trim pins changed after cycle 0 and cal_count changed after cycle 2 act from the next frame
        trim = pack_counts(3, 0, 0, 0, 0);
        measure(1, 1'b0, 0, "bit 6 before pin changes");
        capture(0);
        record_cycle(1);
        trim = pack_counts(-5, 0, 0, 0, 0);
        record_cycle(2);
        cal_count = 7'd20;
        run_trim_frame(3);
        check_trim_frame(pack_counts(3, 0, 0, 0, 0), 1, 1'b0, 0, "trim pins and cal_count held through the frame");
        capture(0);
        run_trim_frame();
        check_trim_frame(trim, 1, 1'b0, 20, "new pins in the next frame");

        // cal_count set in cycle 1 still acts in the same frame
        capture(0);
        record_cycle(1);
        cal_count = 7'd6;
        run_trim_frame(2);
        check_trim_frame(trim, 1, 1'b0, 6, "cal_count set in cycle 1");

        // A new cal_bit or cal_dir restarts the frame at the next edge
        capture(0);
        record_cycle(1);
        record_cycle(2);
        cal_bit = 3'd4;
        cal_dir = 1'b1;
        record_cycle(0);
        check(seen_sample[0] && seen_dacp[0] == 11'b100_0000_0000 && !any_enable(),
              "frame restarted for bit 9 reversed");
        run_trim_frame();
        check_trim_frame(trim, 4, 1'b1, 6, "restarted frame");

        cal_en = 1'b0;
        trim = pack_counts(2, 2, 2, 2, 2);
        input_code = 1000.5;
        record_cycle(0);
        record_cycle(1);
        record_cycle(2);
        trim = pack_counts(-9, -9, -9, -9, -9);
        record_frame(3);
        check_conversion(1000.5, pack_counts(2, 2, 2, 2, 2), "counts changed in cycle 2");
        convert(1000.5, "new counts in the next conversion");

        // Reset in mid-measurement with enables high
        cal_en = 1'b1;
        trim = pack_counts(-16, -16, -16, -16, 15);
        cal_bit = 3'd4;
        cal_dir = 1'b0;
        cal_count = 7'd63;
        record_cycle(0);
        record_cycle(1);
        record_cycle(2);
        record_cycle(3);
        #100;
        check(firep == 5'd31, "enables high before the reset");
        rst_n = 1'b0;
        #1;
        check(!any_enable() && sample && unknown_bits() == 0, "reset clears the enables at once");
        #(2 * HALF_PERIOD);
        rst_n = 1'b1;
        cal_en = 1'b0;
        trim = '0;
        convert(123.4, "clean conversion after a reset");

        // cal_en raised in mid-conversion, just after the strobe that decides bit 8 high
        input_code = 777.7;
        decision = cal_out;
        for (int cycle = 0; cycle < 4; cycle++)
            record_cycle(cycle);
        cal_en = 1'b1;
        measure(2, 1'b0, 12, "trim frame started in mid-conversion");
        check(decision == 1'b0 && seen_cal_out[0] == decision, "conversion strobe kept off cal_out");

        // cal_en dropped in mid-measurement, before a strobe that would decide 1
        decision = cal_out;
        check(decision == 1'b0, "cal_out low before the aborted measurement");
        wait_frame_start();
        cal_count = -7'sd64;
        record_cycle(1);
        record_cycle(2);
        check(firen == 5'd31, "aborted measurement fires its first phase");
        cal_en = 1'b0;
        convert(777.7, "conversion started in mid-measurement");
        check(cal_out == decision, "aborted measurement leaves cal_out");

        // Searches run frame after frame, each decision edge starting the next frame
        cal_en = 1'b1;
        trim = pack_counts(-16, -16, -16, -16, 15);
        trim_threshold = 0;
        measure(4, 1'b0, 32, "search, 95 cells");
        check(cal_out == 1'b0, "search, 95 cells decides 0");
        measure_next(-64, "search, 47 cells");
        measure_next(-62, "search, 48 cells");
        measure(4, 1'b1, 32, "search reversed, 95 cells");
        check(cal_out == 1'b1, "search reversed decides 1");
        trim = pack_counts(1, 0, 0, 0, 0);
        measure(0, 1'b0, 62, "search, 32 cells");
        measure_next(-4, "search, bit 5 below its flip");
        check(cal_out == 1'b1, "bit 5 below its flip decides 1");
        trim = '0;
        measure(7, 1'b0, 0, "search, nothing fired");
        measure_next(1, "search, half cell");
        check(cal_out == 1'b0, "half cell decides 0");
        cal_en = 1'b0;
        convert(640.5, "conversion after a search");

        #1;
        check(enable_violations == 0, $sformatf("no enable high at %0d rising edges (%0d violations)",
              edges, enable_violations));
        check(unknown_violations == 0, "no unknown output after reset");
        $display("enables checked at %0d rising edges", edges);
        $display("unknown_outputs = %0d", unknown_in_reset);
        $display("failures = %0d", failed);
        $display("%0d passed, %0d failed", passed, failed);

        // Run under vvp -N, which exits with 1 on $stop and prints nothing after the summary
        if (failed != 0)
            $stop(0);
        $finish(0);
    end

    initial begin
        #100ms;
        $display("FAIL: timeout");
        $display("%0d passed, %0d failed", passed, failed + 1);
        $stop(0);
    end

endmodule

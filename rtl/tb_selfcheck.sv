// Self-checking testbench of sar_sequencer, with decisions from a behavioural converter.
// Every cycle is logged for benches/sequencer.py, which checks it against dansar.sequencer.

`timescale 1ns / 1ps

module tb_selfcheck;

    localparam real HALF_PERIOD = 312.5;

    // One count moves the plates by half an LSB, so trims of whole half LSB are exact
    localparam real PACKET = 0.5;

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
    int early_enables = 0;
    int low_phase_enables = 0;
    int unknown_outputs = 0;
    int edges = 0;
    bit clock_running = 1'b0;

    task automatic check(input bit condition, input string name);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %0t ns: %s", $time, name);
        end
    endtask

    function automatic bit any_enable();
        return (firep != 0) || (firen != 0) || halfp || halfn;
    endfunction

    function automatic logic [11:0] enables();
        return {firep, firen, halfp, halfn};
    endfunction

    // Inputs that the next rising edge takes, and the enables just ahead of it
    logic        edge_rst_n;
    logic        edge_cal_en;
    logic [24:0] edge_trim;
    logic [2:0]  edge_cal_bit;
    logic        edge_cal_dir;
    logic [6:0]  edge_cal_count;
    logic [11:0] edge_enables;
    logic [11:0] fall_enables;

    // Clock
    initial begin
        wait (clock_running);
        #1;
        forever begin
            #(HALF_PERIOD - 1.1);
            edge_rst_n     = rst_n;
            edge_cal_en    = cal_en;
            edge_trim      = trim;
            edge_cal_bit   = cal_bit;
            edge_cal_dir   = cal_dir;
            edge_cal_count = cal_count;
            edge_enables   = enables();
            if (any_enable() !== 1'b0)
                early_enables++;
            #0.1;
            clk = 1'b1;
            edges++;
            #(HALF_PERIOD);
            clk = 1'b0;
            #1;
            fall_enables = enables();
        end
    end

    // DR-6: enables stay low through every low phase
    always @(firep or firen or halfp or halfn)
        if (!clk && rst_n === 1'b1 && any_enable() !== 1'b0)
            low_phase_enables++;

    // Icarus reads $isunknown of a concatenation as unknown, so the outputs are packed first
    logic [55:0] outputs;
    assign outputs = {sample, track, dacp, dacn, firep, firen, halfp, halfn, comp_en, code, valid, cal_out};

    always @(posedge clk) begin
        #1;
        if (rst_n === 1'b1 && $isunknown(outputs))
            unknown_outputs++;
    end

    // Behavioural converter: bit weights in LSB, ci packets and a comparator offset
    real weight [10];
    real redundant_weight = 1.0;
    real offset = 0.0;
    real input_level = 0.0;
    real held_level = 0.0;
    real fired_counts = 0.0;

    function automatic real dac_level(input logic [10:0] state);
        real level;
        level = state[0] ? redundant_weight : 0.0;
        for (int index = 0; index < 10; index++)
            if (state[index + 1])
                level += weight[index];
        return level;
    endfunction

    // Sampling holds the input, or in trim mode the level of S0, and clears the packets
    always @(posedge clk) begin
        #2;
        if (sample === 1'b1) begin
            held_level   = track ? input_level : dac_level(dacp);
            fired_counts = 0.0;
        end else begin
            fired_counts += real'(int'(firep)) - real'(int'(firen)) + 0.5 * (real'(halfp) - real'(halfn));
        end
    end

    // Comparator strobed on the falling edge
    always @(negedge clk)
        if (comp_en === 1'b1)
            comp <= (held_level + offset - dac_level(dacp) - PACKET * fired_counts >= 0.0);

    function automatic int count_of(input logic [24:0] counts, input int bit_index);
        logic signed [4:0] value;
        value = counts[5 * (bit_index - 5) +: 5];
        return int'(value);
    endfunction

    function automatic logic [24:0] pack_counts(input int c5, input int c6, input int c7, input int c8,
                                                input int c9);
        return {5'(c9), 5'(c8), 5'(c7), 5'(c6), 5'(c5)};
    endfunction

    // Weights with MSB-side errors that the given counts cancel exactly
    task automatic set_converter(input logic [24:0] exact, input real comparator_offset);
        for (int index = 0; index < 10; index++)
            weight[index] = real'(1 << index);
        for (int bit_index = 5; bit_index <= 9; bit_index++)
            weight[bit_index] -= PACKET * real'(count_of(exact, bit_index));
        redundant_weight = 1.0;
        offset = comparator_offset;
    endtask

    // The code that an ideal SAR reaches on the model with the given counts
    function automatic int model_code(input real level, input logic [24:0] counts);
        int result;
        real threshold;
        result = 0;
        for (int bit_index = 9; bit_index >= 0; bit_index--) begin
            threshold = 0.0;
            for (int index = 0; index < 10; index++)
                if (((result | (1 << bit_index)) >> index) & 1) begin
                    threshold += weight[index];
                    if (index >= 5)
                        threshold += PACKET * real'(count_of(counts, index));
                end
            if (level + offset >= threshold)
                result |= 1 << bit_index;
        end
        return result;
    endfunction

    // Log
    logic  decision;
    bit    strobed;
    bit    at_decision = 1'b0;
    string last_line = "";

    int record_half_counts;

    task automatic open_record(input string kind, input string name);
        $display("record %s %s", kind, name);
        record_half_counts = 0;
    endtask

    task automatic close_record(input bit complete);
        $display("end %s", complete ? "complete" : "aborted");
    endtask

    // One cycle, read 1 ns after its rising edge and after its strobe
    task automatic log_cycle(input int cycle);
        logic [9:0]  seen_code;
        logic        seen_valid;
        logic        seen_sample;
        logic        seen_track;
        logic [10:0] seen_dacp;
        logic [10:0] seen_dacn;
        logic [11:0] seen_enables;
        logic        seen_comp_en;
        logic        seen_cal_out;
        @(posedge clk);
        #1;
        seen_sample  = sample;
        seen_track   = track;
        seen_dacp    = dacp;
        seen_dacn    = dacn;
        seen_enables = enables();
        seen_comp_en = comp_en;
        seen_code    = code;
        seen_valid   = valid;
        seen_cal_out = cal_out;
        strobed = 1'b0;
        @(negedge clk);
        #2;
        if (seen_comp_en === 1'b1) begin
            strobed = 1'b1;
            decision = comp;
        end
        last_line = $sformatf({"rst_n=%b cal_en=%b trim=%0d cal_bit=%0d cal_dir=%b cal_count=%0d ",
                               "edge_enables=%0d fall_enables=%0d sample=%b track=%b dacp=%0d dacn=%0d ",
                               "firep=%0d firen=%0d halfp=%b halfn=%b comp_en=%b code=%0d valid=%b ",
                               "cal_out=%b decision=%s"},
                              edge_rst_n, edge_cal_en, edge_trim, edge_cal_bit, edge_cal_dir, edge_cal_count,
                              edge_enables, fall_enables, seen_sample, seen_track, seen_dacp, seen_dacn,
                              seen_enables[11:7], seen_enables[6:2], seen_enables[1], seen_enables[0],
                              seen_comp_en, seen_code, seen_valid, seen_cal_out,
                              strobed ? (decision ? "1" : "0") : "-");
        $display("cycle %0d %s", cycle, last_line);
        record_half_counts += 2 * (int'(seen_enables[11:7]) - int'(seen_enables[6:2]))
                            + int'(seen_enables[1]) - int'(seen_enables[0]);
        at_decision = 1'b0;
    endtask

    // Conversions
    task automatic convert(input real level, input string name, input bit exact = 1'b0);
        int expected;
        logic [24:0] counts;
        input_level = level;
        counts = trim;
        open_record("conversion", name);
        for (int cycle = 0; cycle < 16; cycle++)
            log_cycle(cycle);
        close_record(1'b1);
        expected = model_code(level, counts);
        check(code == 10'(expected), $sformatf("%s: code %0d, the model's SAR gives %0d", name, code, expected));
        if (exact)
            check(expected == ((level < 0.0) ? 0 : (level >= 1024.0) ? 1023 : int'($floor(level + offset))),
                  $sformatf("%s: exact counts give the ideal code", name));
    endtask

    // A conversion cut after the given cycle by cal_en or a reset
    task automatic convert_until(input real level, input int last, input string name);
        input_level = level;
        open_record("conversion", name);
        for (int cycle = 0; cycle <= last; cycle++)
            log_cycle(cycle);
    endtask

    // Trim frames. A decision edge starts the next frame with the pins it sees, so a search
    // takes that edge as cycle 0 of its next frame. For another bit or direction the frame
    // that edge started is logged as cut, and the new one starts on the edge after.
    task automatic frame_until(input int select, input bit reverse, input int count, input int last,
                               input string name);
        bit continuing;
        continuing = at_decision && cal_en === 1'b1 && cal_bit == 3'(select) && cal_dir == reverse;
        if (at_decision && !continuing) begin
            open_record("frame", {name, ", frame before it"});
            $display("cycle 0 %s", last_line);
            close_record(1'b0);
        end
        at_decision = 1'b0;
        cal_bit   = 3'(select);
        cal_dir   = reverse;
        cal_count = 7'(count);
        open_record("frame", name);
        if (continuing)
            $display("cycle 0 %s", last_line);
        else
            log_cycle(0);
        for (int cycle = 1; cycle <= last; cycle++)
            log_cycle(cycle);
    endtask

    // A whole frame through its decision edge
    task automatic frame(input int select, input bit reverse, input int count, input string name);
        int cycle;
        frame_until(select, reverse, count, 0, name);
        cycle = 0;
        while (!strobed && cycle < 12) begin
            cycle++;
            log_cycle(cycle);
        end
        log_cycle(cycle + 1);
        close_record(1'b1);
        at_decision = 1'b1;
    endtask

    // Binary search of the flip, as the trim procedure runs it, frames back to back
    task automatic search(input int select, input bit reverse, input string name, output int flip);
        int low;
        int high;
        int middle;
        low  = -64;
        high = 63;
        // cal_dir 0 decides 1 up to its flip and cal_dir 1 from its flip on
        while (low < high) begin
            middle = reverse ? (low + high) >>> 1 : (low + high + 1) >>> 1;
            frame(select, reverse, middle, $sformatf("%s cal_count %0d", name, middle));
            if (cal_out ^ reverse)
                low = reverse ? middle + 1 : middle;
            else
                high = reverse ? middle : middle - 1;
        end
        flip = low;
    endtask

    // Both searches of one cal_bit, against the count that the pins of the bit should get
    task automatic trim_bit(input int select, input int expected_count, input string name);
        int forward;
        int reverse;
        search(select, 1'b0, {name, " cal_dir 0"}, forward);
        search(select, 1'b1, {name, " cal_dir 1"}, reverse);
        check(forward + reverse == 4 * expected_count,
              $sformatf("%s: flips %0d and %0d, expected centre %0d counts", name, forward, reverse,
                        expected_count));
        check(real'(forward - reverse) * PACKET / 4.0 == offset,
              $sformatf("%s: flips %0d and %0d, expected offset %.2f LSB", name, forward, reverse, offset));
    endtask

    // Reset in the middle of a record, with the outputs logged 1 ns after it
    task automatic reset_now(input string name);
        rst_n = 1'b0;
        #1;
        $display("reset %s sample=%b track=%b dacp=%0d dacn=%0d firep=%0d firen=%0d halfp=%b halfn=%b comp_en=%b valid=%b",
                 name, sample, track, dacp, dacn, firep, firen, halfp, halfn, comp_en, valid);
        #(2 * HALF_PERIOD);
        rst_n = 1'b1;
    endtask

    // Conversion inputs: code centres over the range and both ends
    real levels [12] = '{0.2, 1.5, 63.5, 64.5, 191.5, 340.5, 511.5, 512.5, 682.5, 960.5, 1022.5, 1023.9};

    logic [24:0] count_sets [4];

    initial begin
        logic held_decision;

        count_sets[0] = pack_counts(0, 0, 0, 0, 0);
        count_sets[1] = pack_counts(3, -2, 7, -16, 15);
        count_sets[2] = pack_counts(-16, 15, -16, 15, -16);
        count_sets[3] = pack_counts(-16, -16, -16, -16, 15);

        rst_n     = 1'b0;
        comp      = 1'b0;
        trim      = '0;
        cal_en    = 1'b0;
        cal_bit   = 3'd7;
        cal_dir   = 1'b0;
        cal_count = '0;
        set_converter('0, 0.0);
        clock_running = 1'b1;
        #(4 * HALF_PERIOD + 100);
        rst_n = 1'b1;

        // Conversions, the pins holding the counts that cancel the weight errors
        foreach (count_sets[set]) begin
            trim = count_sets[set];
            set_converter(trim, 0.0);
            foreach (levels[index])
                convert(levels[index], $sformatf("set %0d input %.1f", set, levels[index]), 1'b1);
        end

        // Pins off the weight errors by a count or more, and an offset
        set_converter(pack_counts(2, -5, 9, -12, 6), 0.75);
        trim = pack_counts(3, -2, 7, -16, 15);
        foreach (levels[index])
            convert(levels[index], $sformatf("wrong counts input %.1f", levels[index]));

        // Trim searches of every cal_bit in both directions. Each bit is searched with its own
        // pins at zero and the smaller bits at their counts, so DR-1 is covered by every
        // bit above bit 5; set 3 makes bit 9's difference a four-phase burst.
        cal_en = 1'b1;
        for (int set = 1; set < 4; set++) begin
            set_converter(count_sets[set], 0.75);
            trim = '0;
            trim_bit(7, 0, $sformatf("set %0d offset", set));
            trim_bit(5, 0, $sformatf("set %0d cal_bit 5", set));
            trim_bit(6, 0, $sformatf("set %0d cal_bit 6", set));
            for (int select = 0; select < 5; select++) begin
                trim_bit(select, count_of(count_sets[set], select + 5),
                         $sformatf("set %0d bit %0d", set, select + 5));
                trim[5 * select +: 5] = count_sets[set][5 * select +: 5];
            end
        end

        // DR-1 case: bit 6 against c5 = +3 fires cal_count - 3 counts
        set_converter(pack_counts(3, 0, 0, 0, 0), 0.0);
        trim = pack_counts(3, 0, 0, 0, 0);
        frame(1, 1'b0, 0, "DR-1 bit 6 cal_count 0");
        check(record_half_counts == -6, "DR-1: bit 6 at cal_count 0 fires 3 cells on N");
        frame(1, 1'b0, 7, "DR-1 bit 6 cal_count 7");
        check(record_half_counts == 1, "DR-1: bit 6 at cal_count 7 fires the half cell on P");
        frame(1, 1'b1, 0, "DR-1 bit 6 reversed cal_count 0");
        check(record_half_counts == 6, "DR-1: reversed bit 6 at cal_count 0 fires 3 cells on P");
        trim_bit(1, 0, "DR-1 bit 6");

        // Pins changed after cycle 0 and cal_count changed after the firing edge act from the next frame
        trim = pack_counts(-16, -16, -16, -16, 0);
        set_converter(pack_counts(-16, -16, -16, -16, 15), 0.0);
        frame(4, 1'b0, 20, "bit 9 before pin changes");
        fork
            frame(4, 1'b0, 30, "pins changed in mid-frame");
            begin
                @(posedge clk) #5;
                trim = pack_counts(-16, -16, -16, -16, 15);
                repeat (3) @(posedge clk);
                #5 cal_count = 7'd50;
            end
        join
        frame(4, 1'b0, 50, "pins in the next frame");

        // A new cal_bit or cal_dir restarts the frame at the next edge
        frame_until(4, 1'b0, 10, 1, "bit 9 cut by cal_dir");
        cal_dir = 1'b1;
        close_record(1'b0);
        frame(4, 1'b1, 10, "restarted by cal_dir");
        frame_until(3, 1'b0, 10, 2, "bit 8 cut by cal_bit");
        cal_bit = 3'd2;
        close_record(1'b0);
        frame(2, 1'b1, 10, "restarted by cal_bit");

        // cal_en dropped during a split firing: the conversion starts at the next edge
        frame_until(4, 1'b0, 63, 3, "bit 9 cut by cal_en");
        cal_en = 1'b0;
        close_record(1'b0);
        set_converter(trim, 0.0);
        convert(777.5, "conversion after a cut frame", 1'b1);

        // cal_en raised after a strobe that decides against cal_out (bit 9 of 341 is 0, bit 8 is
        // 1): the frame starts at the next edge and cal_out keeps its value
        held_decision = cal_out;
        convert_until(341.5, held_decision ? 2 : 3, "conversion cut by cal_en");
        check(decision != held_decision, "the cut conversion's last decision differs from cal_out");
        cal_en = 1'b1;
        close_record(1'b0);
        fork
            frame(0, 1'b1, -20, "frame after a cut conversion");
            begin
                @(posedge clk) #1;
                check(cal_out == held_decision, "cal_out kept through a conversion cut by cal_en");
            end
        join
        frame(3, 1'b0, -33, "next frame");

        // Reset during a split firing, with the enables high
        frame_until(4, 1'b1, 40, 2, "bit 9 cut by reset");
        @(posedge clk) #100;
        check(any_enable() === 1'b1, "enables high before the reset in a frame");
        reset_now("in a split firing");
        close_record(1'b0);
        frame(4, 1'b1, 40, "frame after a reset");

        // Reset during a conversion, in the high phase of a firing trial
        cal_en = 1'b0;
        trim = pack_counts(3, -2, 7, -16, 15);
        set_converter(trim, 0.0);
        convert_until(1000.5, 5, "conversion cut by reset");
        @(posedge clk) #100;
        check(firep == 5'd3, "bit 5 trial fires 3 cells before the reset");
        reset_now("in a conversion");
        close_record(1'b0);
        convert(1000.5, "conversion after a reset", 1'b1);

        // Trim pins changed in mid-conversion act from the next conversion
        fork
            convert(600.5, "pins changed in mid-conversion");
            begin
                @(posedge clk) #5;
                trim = pack_counts(-9, -9, -9, -9, -9);
            end
        join
        set_converter(trim, 0.0);
        convert(600.5, "pins in the next conversion", 1'b1);

        #1;
        check(early_enables == 0, $sformatf("DR-6: enables high at %0d of %0d rising edges", early_enables,
              edges));
        check(low_phase_enables == 0, $sformatf("DR-6: %0d enable changes to high in low phases",
              low_phase_enables));
        check(unknown_outputs == 0, $sformatf("%0d edges with an unknown output", unknown_outputs));
        $display("checks passed=%0d failed=%0d", passed, failed);
        $display("done");
        $finish(0);
    end

    initial begin
        #200ms;
        $display("FAIL: timeout");
        $finish(0);
    end

endmodule

// Reset test for sar_sequencer: no output bit may be x or z once reset is asserted

`timescale 1ns / 1ps

module tb_reset;

    localparam real HALF_PERIOD = 312.5;
    localparam int  WIDTH = 49;
    localparam int  RESET_CYCLES = 3;
    localparam int  NORMAL_CYCLES = 40;
    localparam int  TRIM_CYCLES = 60;

    logic        clk;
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

    wire [WIDTH-1:0] outputs = {sample, track, dacp, dacn, firep, firen, halfp, halfn,
                                comp_en, code, valid, cal_out};

    string       name;
    bit          clock_running = 1'b0;
    bit          checking = 1'b0;
    logic [WIDTH-1:0] unknown_seen = '0;
    int          samples = 0;
    int unsigned seed = 32'd20261;

    // Clock, held at x until started when the case asks for it
    initial begin
        forever begin
            #HALF_PERIOD;
            if (clock_running)
                clk = !clk;
        end
    end

    // Comparator latch: its output is unknown until the first strobe, which
    // starts with comp_en at the falling edge
    always @(negedge clk)
        if (comp_en === 1'b1)
            comp <= 1'($urandom(seed) & 1);

    function automatic logic [WIDTH-1:0] unknown_mask(input logic [WIDTH-1:0] value);
        logic [WIDTH-1:0] mask;
        for (int index = 0; index < WIDTH; index++)
            mask[index] = $isunknown(value[index]);
        return mask;
    endfunction

    // Any unknown bit at any time counts, glitches too
    always @(outputs or checking)
        if (checking)
            unknown_seen |= unknown_mask(outputs);

    initial begin
        forever begin
            #25;
            if (checking) begin
                unknown_seen |= unknown_mask(outputs);
                samples++;
            end
        end
    end

    task automatic drive_inputs();
        trim      = {5'sd3, -5'sd7, 5'sd15, -5'sd16, 5'sd1};
        cal_en    = 1'b0;
        cal_bit   = 3'd4;
        cal_dir   = 1'b1;
        cal_count = 7'sd5;
    endtask

    task automatic run_cycles(input int cycles);
        repeat (cycles) @(posedge clk);
    endtask

    initial begin
        if (!$value$plusargs("case=%s", name))
            $fatal(1, "no +case= given");

        rst_n = 1'b1;
        clk   = 1'bx;
        comp  = 1'bx;
        if (name == "driven") begin
            // Host pins driven and the clock running from power-up
            clk  = 1'b0;
            comp = 1'b0;
            clock_running = 1'b1;
            drive_inputs();
        end else if (name == "unknown_inputs") begin
            // Trim pins, mode pins and clock unknown while reset is held, as when
            // the host and the clock source come up together with the macro. The
            // comparator stays unknown until its first strobe.
            trim      = 'x;
            cal_en    = 1'bx;
            cal_bit   = 'x;
            cal_dir   = 1'bx;
            cal_count = 'x;
        end else begin
            $fatal(1, "unknown case %s", name);
        end

        #100 rst_n = 1'b0;
        #1 checking = 1'b1;
        #(RESET_CYCLES * 2 * HALF_PERIOD);

        // The pins are taken at the first rising edge after release, so they
        // must be known by then
        if (!clock_running) begin
            clk = 1'b0;
            drive_inputs();
            clock_running = 1'b1;
            #(2 * HALF_PERIOD);
        end

        // Release in the low phase, clear of both edges
        @(negedge clk);
        #100 rst_n = 1'b1;
        run_cycles(NORMAL_CYCLES);

        @(negedge clk);
        cal_en = 1'b1;
        run_cycles(TRIM_CYCLES);

        @(negedge clk);
        checking = 1'b0;
        for (int index = 0; index < WIDTH; index++)
            if (unknown_seen[index])
                $display("unknown output bit %0d (from the MSB of the output vector)", WIDTH - 1 - index);
        $display("case %s samples %0d", name, samples);
        $display("case %s unknown_outputs %0d", name, $countones(unknown_seen));
        $finish;
    end

endmodule

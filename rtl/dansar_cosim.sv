// Sequencer wrapper for ngspice d_cosim with Icarus (simulation="ivlng").
//
// The ivlng shim handles each port as one 32-bit word, so no port may be wider
// than 32 bits, and we use two input and two output vectors. In the instance
// line the vectors follow the order below, each from its highest bit down.
// The clk bridge must have in_low equal to in_high, because an unknown clk
// during the edge reaches Icarus as a second posedge.
//
//   d_in    vector        bits      signal
//   0       control_in    [14]      clk
//   1                     [13]      rst_n
//   2                     [12]      comp
//   3                     [11]      cal_en
//   4..6                  [10:8]    cal_bit[2:0]
//   7                     [7]       cal_dir
//   8..14                 [6:0]     cal_count[6:0]
//   15..39  trim_in       [24:0]    trim[24:0]
//
//   d_out   vector        bits      signal
//   0..10   array_out     [21:11]   dacp[10:0]
//   11..21                [10:0]    dacn[10:0]
//   22      control_out   [26]      sample
//   23                    [25]      track
//   24                    [24]      comp_en
//   25..29                [23:19]   firep[4:0]
//   30..34                [18:14]   firen[4:0]
//   35                    [13]      halfp
//   36                    [12]      halfn
//   37                    [11]      valid
//   38                    [10]      cal_out
//   39..48                [9:0]     code[9:0]

`timescale 1ns / 1ps

module dansar_cosim (
    input  logic [14:0] control_in,
    input  logic [24:0] trim_in,
    output logic [21:0] array_out,
    output logic [26:0] control_out
);

    logic        clk;
    logic        rst_n;
    logic        comp;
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

    assign {clk, rst_n, comp, cal_en, cal_bit, cal_dir, cal_count} = control_in;
    assign array_out   = {dacp, dacn};
    assign control_out = {sample, track, comp_en, firep, firen, halfp, halfn, valid, cal_out, code};

    sar_sequencer sequencer (
        .clk       (clk),
        .rst_n     (rst_n),
        .comp      (comp),
        .trim      (trim_in),
        .cal_en    (cal_en),
        .cal_bit   (cal_bit),
        .cal_dir   (cal_dir),
        .cal_count (cal_count),
        .sample    (sample),
        .track     (track),
        .dacp      (dacp),
        .dacn      (dacn),
        .firep     (firep),
        .firen     (firen),
        .halfp     (halfp),
        .halfn     (halfn),
        .comp_en   (comp_en),
        .code      (code),
        .valid     (valid),
        .cal_out   (cal_out)
    );

endmodule

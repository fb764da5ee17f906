// lerbti_ctrl_cosim: lerbti_ctrl behind one input vector and one output
// vector, for ngspice's d_cosim with Icarus Verilog (simulation="ivlng").
//
// Width limit: ngspice's Icarus shim keeps each port's value in one 32-bit
// word, and a port wider than 32 bits passes wrong values (checked on
// ngspice 45 with a 40-bit port). Both vectors are therefore kept at 32 bits
// or less: cal_in is tied to 0 here and cal_count is not brought out. The
// self-checking Icarus bench covers those two ports.
//
// Node order: d_cosim maps a vector big-endian, so the FIRST node of a
// d_cosim list drives or reads the HIGHEST bit (list position k is
// din[20-k] and dout[27-k]).
//
// din[20:0]                          dout[27:0]
// | bit   | signal            |      | bit   | signal                  |
// |-------|-------------------|      |-------|-------------------------|
// | 0     | clk               |      | 0     | stress                  |
// | 1     | rst_n             |      | 1     | ring_en                 |
// | 2     | ring_clk          |      | 7:2   | trim[5:0]               |
// | 3     | stress_en         |      | 23:8  | count[15:0]             |
// | 4     | start             |      | 24    | done                    |
// | 8:5   | gate_log2[3:0]    |      | 25    | overflow                |
// | 12:9  | settle_log2[3:0]  |      | 26    | frozen                  |
// | 13    | calibrate         |      | 27    | gate (clk-domain gate,  |
// | 14    | trim_load         |      |       | observation only)       |
// | 20:15 | trim_in[5:0]      |      |       |                         |
//
// The shim drives every input to 0 when the simulation starts, so the
// controller begins in reset until the deck raises rst_n.

`timescale 1ns / 1ps

module lerbti_ctrl_cosim (
  input  [20:0] din,
  output [27:0] dout
);

  wire        stress;
  wire        ring_en;
  wire [5:0]  trim;
  wire [15:0] count;
  wire        done;
  wire        overflow;
  wire [15:0] cal_count;
  wire        frozen;

  lerbti_ctrl u_ctrl (
    .clk         (din[0]),
    .rst_n       (din[1]),
    .ring_clk    (din[2]),
    .stress_en   (din[3]),
    .start       (din[4]),
    .gate_log2   (din[8:5]),
    .settle_log2 (din[12:9]),
    .calibrate   (din[13]),
    .trim_load   (din[14]),
    .trim_in     (din[20:15]),
    .cal_in      (16'd0),
    .stress      (stress),
    .ring_en     (ring_en),
    .trim        (trim),
    .count       (count),
    .done        (done),
    .overflow    (overflow),
    .cal_count   (cal_count),
    .frozen      (frozen)
  );

  assign dout = {u_ctrl.gate, frozen, overflow, done, count, trim, ring_en, stress};

endmodule

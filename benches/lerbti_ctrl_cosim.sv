// lerbti_ctrl behind one input and one output vector for ngspice's d_cosim.

// ngspice's Icarus link holds each port in one 32-bit word, so cal_in is tied
// to 0 and cal_count is left out here. d_cosim lists a vector highest bit first.
//
// | din   | signal           | dout  | signal                     |
// |-------|------------------|-------|----------------------------|
// | 0     | clk              | 0     | stress                     |
// | 1     | rst_n            | 1     | ring_en                    |
// | 2     | ring_clk         | 7:2   | trim[5:0]                  |
// | 3     | stress_en        | 23:8  | count[15:0]                |
// | 4     | start            | 24    | done                       |
// | 8:5   | gate_log2[3:0]   | 25    | overflow                   |
// | 12:9  | settle_log2[3:0] | 26    | frozen                     |
// | 13    | calibrate        | 27    | gate, clk domain, observed |
// | 14    | trim_load        |       |                            |
// | 20:15 | trim_in[5:0]     |       |                            |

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

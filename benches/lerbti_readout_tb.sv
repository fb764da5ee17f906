// Calibration at 27 C and unshifted 4096-cycle reads at three temperatures, lerbti_ctrl around lerbti_model.

`timescale 1ns / 1ps

module lerbti_readout_tb;

  localparam real    CLK_PERIOD = 1000.0;
  localparam integer TIMEOUT    = 40000;  // clk cycles, more than the six trials of the search

  // STIMULUS
  logic        clk       = 1'b0;
  logic        rst_n     = 1'b0;
  logic        start     = 1'b0;
  logic        calibrate = 1'b0;
  real         shift_mv  = 0.0;
  real         temp_c    = 27.0;
  real         vdd;

  wire         ring_clk;
  wire         stress;
  wire         ring_en;
  wire  [5:0]  trim;
  wire  [15:0] count;
  wire         done;
  wire         overflow;
  wire  [15:0] cal_count;
  wire         frozen;

  lerbti_ctrl ctrl (
    .clk         (clk),
    .rst_n       (rst_n),
    .ring_clk    (ring_clk),
    .stress_en   (1'b1),
    .start       (start),
    .gate_log2   (4'd12),
    .settle_log2 (4'd0),
    .calibrate   (calibrate),
    .trim_load   (1'b0),
    .trim_in     (6'd0),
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

  lerbti_model model (
    .ring_en  (ring_en),
    .trim     (trim),
    .shift_mv (shift_mv),
    .temp_c   (temp_c),
    .vdd      (vdd),
    .ring_clk (ring_clk)
  );

  always #(CLK_PERIOD / 2.0) clk = ~clk;

  task automatic wait_for(input string what, input bit level_done);
    integer cycles;
    cycles = 0;
    while ((level_done ? done : frozen) !== 1'b1) begin
      @(negedge clk);
      cycles = cycles + 1;
      if (cycles > TIMEOUT) $fatal(1, "no %s within %0d cycles", what, TIMEOUT);
    end
  endtask

  // SEQUENCE
  initial begin
    integer index;
    real    temps[3];
    temps = '{0.0, 27.0, 100.0};
    if (!$value$plusargs("vdd=%f", vdd)) $fatal(1, "no +vdd=VOLTS");

    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    @(negedge clk);
    calibrate = 1'b1;
    @(negedge clk);
    calibrate = 1'b0;
    wait_for("freeze", 1'b0);
    $display("cal_code = %0d", trim);
    $display("cal_count = %0d", cal_count);
    $display("cal_time_s = %.6e", $realtime * 1.0e-9);

    for (index = 0; index < 3; index = index + 1) begin
      temp_c = temps[index];
      @(negedge clk);
      start = 1'b1;
      @(negedge clk);
      start = 1'b0;
      @(negedge clk);
      wait_for("done", 1'b1);
      $display("read_%0d_temp_c = %.3f", index, temp_c);
      $display("read_%0d_time_s = %.6e", index, $realtime * 1.0e-9);
      $display("read_%0d_count = %0d", index, count);
      $display("read_%0d_code = %0d", index, trim);
      $display("read_%0d_frozen = %0d", index, frozen);
      $display("read_%0d_overflow = %0d", index, overflow);
    end
    $finish(0);
  end

endmodule

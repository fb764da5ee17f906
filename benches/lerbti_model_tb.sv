// Frequency of lerbti_model's ring_clk at each case of a case file.

`timescale 1ns / 1ps

module lerbti_model_tb;

  localparam integer SKIP  = 4;
  localparam integer EDGES = 200;

  string       params_path;
  string       cases_path;
  logic        ring_en = 1'b0;
  logic [5:0]  trim    = 6'd32;
  real         shift_mv;
  real         temp_c;
  real         vdd;
  wire         ring_clk;

  lerbti_model model (
    .ring_en  (ring_en),
    .trim     (trim),
    .shift_mv (shift_mv),
    .temp_c   (temp_c),
    .vdd      (vdd),
    .ring_clk (ring_clk)
  );

  initial begin
    integer  fd;
    integer  got;
    integer  index;
    integer  code;
    integer  edge_index;
    realtime first;
    string   line;

    if (!$value$plusargs("cases=%s", cases_path)) $fatal(1, "no +cases=FILE");
    fd = $fopen(cases_path, "r");
    if (fd == 0) $fatal(1, "cannot open %s", cases_path);
    index = 0;
    while ($fgets(line, fd) > 0) begin
      got = $sscanf(line, "%d %f %f %f", code, shift_mv, temp_c, vdd);
      if (got != 4) $fatal(1, "%s: bad case line: %s", cases_path, line);
      trim    = 6'(code);
      #1000;
      ring_en = 1'b1;
      repeat (SKIP) @(posedge ring_clk);
      first = $realtime;
      for (edge_index = 0; edge_index < EDGES; edge_index = edge_index + 1) @(posedge ring_clk);
      $display("model_hz_%0d = %.9e", index, EDGES / (($realtime - first) * 1.0e-9));
      ring_en = 1'b0;
      index   = index + 1;
    end
    $fclose(fd);
    $finish(0);
  end

endmodule

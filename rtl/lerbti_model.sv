// Real-number model of the lerbti core: ring_clk at f = K(T, VDD) (g(code) IDUT(shift, T))^alpha.

`timescale 1ns / 1ps

module lerbti_model #(
  parameter PARAMS = "lerbti_model.params"  // untyped, because Icarus cannot override a string parameter
) (
  input  logic       ring_en,
  input  logic [5:0] trim,
  input  real        shift_mv,  // DUT threshold shift, larger |Vth| positive
  input  real        temp_c,
  input  real        vdd,
  output logic       ring_clk
);

  localparam real STOPPED_HZ = 1.0e3;  // below this the ring is taken as stopped

  // PARAMETERS AT THREE TEMPERATURES
  real temp    [3];      // C
  real idut0   [3];      // IDUT at zero shift, A
  real slope   [3];      // -d ln IDUT / d shift at zero shift, 1/mV
  real curve   [3];      // second-order term of -ln IDUT, 1/mV^2
  real gain    [3][64];  // IRING / IDUT of each code
  real ln_k    [3];      // ln K at vdd_ref, K in Hz / A^alpha
  real alpha   [3];
  real supply;           // d ln K / d VDD, 1/V
  real vdd_ref;          // V

  // Each entry reads "name temperature_index code_index value".
  initial begin : load
    integer fd;
    integer got;
    integer loaded;
    integer i;
    integer j;
    real    value;
    string  line;
    string  name;
    string  path;

    // +lerbti_params=FILE overrides the parameter, so one build serves every corner.
    if (!$value$plusargs("lerbti_params=%s", path)) path = PARAMS;
    loaded = 0;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "lerbti_model: cannot open %s", path);
    while ($fgets(line, fd) > 0) begin
      if (line.len() < 2 || line.substr(0, 0) == "#") continue;
      got = $sscanf(line, "%s %d %d %f", name, i, j, value);
      if (got != 4 || i < 0 || i > 2 || j < 0 || j > 63)
        $fatal(1, "lerbti_model: %s: bad line: %s", path, line);
      if (name == "temp") temp[i] = value;
      else if (name == "idut0") idut0[i] = value;
      else if (name == "slope") slope[i] = value;
      else if (name == "curve") curve[i] = value;
      else if (name == "gain") gain[i][j] = value;
      else if (name == "ln_k") ln_k[i] = value;
      else if (name == "alpha") alpha[i] = value;
      else if (name == "supply") supply = value;
      else if (name == "vdd_ref") vdd_ref = value;
      else $fatal(1, "lerbti_model: %s: unknown parameter %s", path, name);
      loaded = loaded + 1;
    end
    $fclose(fd);
    // 3 temperatures, 6 scalars each and 64 gains each, then supply and vdd_ref
    if (loaded != 3 * (6 + 64) + 2)
      $fatal(1, "lerbti_model: %s holds %0d parameters, expected %0d", path, loaded, 3 * 70 + 2);
  end

  // EQUATIONS
  // Quadratic through the three characterised temperatures
  function automatic real at_temp(input real t, input real y0, input real y1, input real y2);
    real l0, l1, l2;
    l0 = (t - temp[1]) * (t - temp[2]) / ((temp[0] - temp[1]) * (temp[0] - temp[2]));
    l1 = (t - temp[0]) * (t - temp[2]) / ((temp[1] - temp[0]) * (temp[1] - temp[2]));
    l2 = (t - temp[0]) * (t - temp[1]) / ((temp[2] - temp[0]) * (temp[2] - temp[1]));
    return l0 * y0 + l1 * y1 + l2 * y2;
  endfunction

  function automatic real idut(input real shift, input real t);
    real fall;
    fall = at_temp(t, slope[0], slope[1], slope[2]) * shift
         + at_temp(t, curve[0], curve[1], curve[2]) * shift * shift;
    return at_temp(t, idut0[0], idut0[1], idut0[2]) * $exp(-fall);
  endfunction

  function automatic real iring(input integer code, input real shift, input real t);
    return at_temp(t, gain[0][code], gain[1][code], gain[2][code]) * idut(shift, t);
  endfunction

  function automatic real frequency(input integer code, input real shift, input real t, input real volts);
    real current, k;
    current = iring(code, shift, t);
    if (current <= 0.0) return 0.0;
    k = at_temp(t, ln_k[0], ln_k[1], ln_k[2]) + supply * (volts - vdd_ref);
    return $exp(k + at_temp(t, alpha[0], alpha[1], alpha[2]) * $ln(current));
  endfunction

  // RING
  // The frequency is worked out again only when an input moves, which keeps long gates fast in simulation.
  real        f_now;
  logic [5:0] f_trim;
  real        f_shift, f_temp, f_vdd;
  bit         f_valid = 1'b0;

  initial ring_clk = 1'b0;

  always begin
    wait (ring_en === 1'b1);
    if (!f_valid || trim !== f_trim || shift_mv != f_shift || temp_c != f_temp || vdd != f_vdd) begin
      f_trim  = trim;
      f_shift = shift_mv;
      f_temp  = temp_c;
      f_vdd   = vdd;
      f_now   = frequency(trim, shift_mv, temp_c, vdd);
      f_valid = 1'b1;
    end
    if (f_now < STOPPED_HZ) begin
      ring_clk = 1'b0;
      @(ring_en or trim or shift_mv or temp_c or vdd);
    end else begin
      #(0.5e9 / f_now);
      ring_clk = (ring_en === 1'b1) ? ~ring_clk : 1'b0;
    end
  end

endmodule

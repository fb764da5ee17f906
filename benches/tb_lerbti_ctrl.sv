// Self-checking Icarus testbench of lerbti_ctrl around lerbti_model.

`timescale 1ns / 1ps

module tb_lerbti_ctrl #(
  parameter SLOW    = "slow.params",
  parameter TYPICAL = "typical.params",
  parameter FAST    = "fast.params"
);

  localparam real CLK_PERIOD = 1000.0;  // 1 MHz reference

  // STIMULUS
  logic        clk         = 1'b0;
  logic        rst_n;                // driven from X to 0 at time 0
  wire         ring_clk;
  logic        stress_en   = 1'b0;
  logic        start       = 1'b0;
  logic [3:0]  gate_log2   = 4'd4;
  logic [3:0]  settle_log2 = 4'd0;
  logic        calibrate   = 1'b0;
  logic        trim_load   = 1'b0;
  logic [5:0]  trim_in     = 6'd0;
  logic [15:0] cal_in      = 16'd0;

  wire         stress;
  wire         ring_en;
  wire  [5:0]  trim;
  wire  [15:0] count;
  wire         done;
  wire         overflow;
  wire  [15:0] cal_count;
  wire         frozen;

  lerbti_ctrl dut (
    .clk         (clk),
    .rst_n       (rst_n),
    .ring_clk    (ring_clk),
    .stress_en   (stress_en),
    .start       (start),
    .gate_log2   (gate_log2),
    .settle_log2 (settle_log2),
    .calibrate   (calibrate),
    .trim_load   (trim_load),
    .trim_in     (trim_in),
    .cal_in      (cal_in),
    .stress      (stress),
    .ring_en     (ring_en),
    .trim        (trim),
    .count       (count),
    .done        (done),
    .overflow    (overflow),
    .cal_count   (cal_count),
    .frozen      (frozen)
  );

  always #(CLK_PERIOD / 2.0) clk = ~clk;

  // RING, FROM THE MODEL AT THREE PARAMETER SETS
  real    shift_mv   = 0.0;
  real    temp_c     = 27.0;
  real    vdd[3];
  integer set_index  = 1;     // 0 slow, 1 typical, 2 fast
  bit     ring_alive = 1'b1;  // 0 holds ring_clk still
  wire    model_clk[3];

  lerbti_model #(.PARAMS(SLOW)) model_slow (
    .ring_en (ring_en && set_index == 0), .trim (trim), .shift_mv (shift_mv), .temp_c (temp_c), .vdd (vdd[0]),
    .ring_clk (model_clk[0]));
  lerbti_model #(.PARAMS(TYPICAL)) model_typical (
    .ring_en (ring_en && set_index == 1), .trim (trim), .shift_mv (shift_mv), .temp_c (temp_c), .vdd (vdd[1]),
    .ring_clk (model_clk[1]));
  lerbti_model #(.PARAMS(FAST)) model_fast (
    .ring_en (ring_en && set_index == 2), .trim (trim), .shift_mv (shift_mv), .temp_c (temp_c), .vdd (vdd[2]),
    .ring_clk (model_clk[2]));

  assign ring_clk = ring_alive && model_clk[set_index];

  initial begin
    #1;
    vdd[0] = model_slow.vdd_ref;
    vdd[1] = model_typical.vdd_ref;
    vdd[2] = model_fast.vdd_ref;
  end

  function automatic real model_hz(input integer code, input real shift);
    case (set_index)
      0:       return model_slow.frequency(code, shift, temp_c, vdd[0]);
      1:       return model_typical.frequency(code, shift, temp_c, vdd[1]);
      default: return model_fast.frequency(code, shift, temp_c, vdd[2]);
    endcase
  endfunction

  // The shift that brings the ring to the given frequency at the present code, by bisection.
  task automatic set_ring_mhz(input real mhz);
    real low, high, middle;
    integer step;
    low  = -150.0;
    high = 250.0;
    if (model_hz(trim, low) < mhz * 1.0e6 || model_hz(trim, high) > mhz * 1.0e6)
      $fatal(1, "no shift in %.0f..%.0f mV gives %.2f MHz at code %0d", low, high, mhz, trim);
    for (step = 0; step < 60; step = step + 1) begin
      middle = (low + high) / 2.0;
      if (model_hz(trim, middle) > mhz * 1.0e6) low = middle;
      else high = middle;
    end
    shift_mv = (low + high) / 2.0;
  endtask

  // Code whose 4096-cycle count at zero shift and 27 C is nearest the calibration target.
  function automatic integer predicted_code();
    integer code, best;
    real    error, best_error;
    best       = 0;
    best_error = 1.0e30;
    for (code = 0; code < 64; code = code + 1) begin
      error = model_hz(code, 0.0) * 4096.0e-6 - 40000.0;
      error = (error < 0.0) ? -error : error;
      if (error < best_error) begin
        best       = code;
        best_error = error;
      end
    end
    return best;
  endfunction

  // MONITORS
  realtime t_start;
  realtime t_gate_rise;
  realtime t_gate_fall;
  realtime t_ring_en_rise;
  realtime t_ring_en_fall;
  realtime t_done_rise;
  realtime t_stress_rise;
  integer  ref_cnt       = 0;
  integer  gate_rises    = 0;
  integer  ring_en_rises = 0;
  bit      in_read       = 1'b0;
  bit      stress_early  = 1'b0;  // stress seen high inside a read before done

  always @(posedge dut.gate) begin
    t_gate_rise = $realtime;
    ref_cnt     = 0;
    gate_rises  = gate_rises + 1;
  end
  always @(negedge dut.gate) t_gate_fall = $realtime;
  always @(posedge ring_clk) if (dut.gate === 1'b1) ref_cnt = ref_cnt + 1;
  always @(posedge ring_en) begin
    t_ring_en_rise = $realtime;
    ring_en_rises  = ring_en_rises + 1;
  end
  always @(negedge ring_en) t_ring_en_fall = $realtime;
  always @(posedge done) t_done_rise = $realtime;
  always @(posedge stress) t_stress_rise = $realtime;
  always @(negedge clk) if (in_read && done !== 1'b1 && stress !== 1'b0) stress_early = 1'b1;

  // CHECKING
  integer n_pass = 0;
  integer n_fail = 0;

  task automatic check(input bit ok, input string what);
    if (ok) begin
      n_pass = n_pass + 1;
    end else begin
      n_fail = n_fail + 1;
      $display("FAIL: %s (at %0t)", what, $realtime);
    end
  endtask

  function automatic integer cycles(input realtime dt);
    cycles = $rtoi(dt / CLK_PERIOD + 0.5);
  endfunction

  function automatic integer clamp(input integer n, input integer lo, input integer hi);
    clamp = (n < lo) ? lo : (n > hi) ? hi : n;
  endfunction

  function automatic integer abs_diff(input integer a, input integer b);
    abs_diff = (a > b) ? a - b : b - a;
  endfunction

  // Pulses start for one clk cycle and waits for done (or timeout cycles).
  task automatic do_read(input logic [3:0] g, input logic [3:0] s, input integer timeout);
    integer n;
    t_start        = -1.0;
    t_gate_rise    = -1.0;
    t_gate_fall    = -1.0;
    t_ring_en_rise = -1.0;
    t_ring_en_fall = -1.0;
    t_done_rise    = -1.0;
    stress_early   = 1'b0;
    @(negedge clk);
    gate_log2   = g;
    settle_log2 = s;
    start       = 1'b1;
    @(posedge clk);
    t_start = $realtime;
    in_read = 1'b1;
    @(negedge clk);
    start = 1'b0;
    n = 0;
    while (done !== 1'b1 && n < timeout) begin
      @(negedge clk);
      n = n + 1;
    end
    in_read = 1'b0;
    // Let the controller leave the read (ring_en falls one cycle after done).
    repeat (2) @(negedge clk);
  endtask

  // Checks common to every read that ran a gate.
  task automatic check_timing(input integer g, input integer s, input string tag);
    check(done === 1'b1, {tag, ": done is high after the read"});
    check(cycles(t_gate_fall - t_gate_rise) == (1 << clamp(g, 4, 12)),
          $sformatf("%s: gate_log2=%0d gives %0d gate cycles, expected %0d", tag, g,
                    cycles(t_gate_fall - t_gate_rise), 1 << clamp(g, 4, 12)));
    check(cycles(t_gate_rise - t_start) == (1 << clamp(s, 8, 15)),
          $sformatf("%s: settle_log2=%0d gives %0d settle cycles, expected %0d", tag, s,
                    cycles(t_gate_rise - t_start), 1 << clamp(s, 8, 15)));
    check(t_ring_en_rise >= 0.0 && cycles(t_gate_rise - t_ring_en_rise) == 8,
          $sformatf("%s: ring_en rises %0d cycles before the gate, expected 8", tag,
                    cycles(t_gate_rise - t_ring_en_rise)));
    check(t_ring_en_fall > t_done_rise && cycles(t_ring_en_fall - t_done_rise) == 1,
          {tag, ": ring_en stays high until done and falls one cycle after it"});
    check(!stress_early, {tag, ": stress stays low until done has risen"});
  endtask

  task automatic check_count(input string tag);
    check(abs_diff(count, ref_cnt) <= 1 && overflow === 1'b0,
          $sformatf("%s: count %0d against %0d ring edges in the gate, overflow %b", tag,
                    count, ref_cnt, overflow));
    // The ring is stopped now: the count taken must be the counter's final value,
    // which fails if the count was sampled before the ring-domain gate fell.
    check(count === dut.ring_cnt,
          $sformatf("%s: count %0d is the final ring counter value %0d", tag, count,
                    dut.ring_cnt));
  endtask

  task automatic check_reset_state(input string tag);
    // A reduction XOR is unknown when any bit is, which $isunknown does not report reliably in Icarus.
    check((^{stress, ring_en, trim, count, done, overflow, cal_count, frozen}) !== 1'bx,
          {tag, ": no output is unknown"});
    check(stress === 1'b0, {tag, ": stress is 0"});
    check(ring_en === 1'b0, {tag, ": ring_en is 0"});
    check(trim === 6'd32, $sformatf("%s: trim is 32 (got %0d)", tag, trim));
    check(count === 16'd0, {tag, ": count is 0"});
    check(done === 1'b0, {tag, ": done is 0"});
    check(overflow === 1'b0, {tag, ": overflow is 0"});
    check(cal_count === 16'd0, {tag, ": cal_count is 0"});
    check(frozen === 1'b0, {tag, ": frozen is 0"});
  endtask

  // CASES
  integer  rises_before;
  integer  first_count;
  integer  i;
  realtime t_stop;
  integer  gates[4]   = '{0, 3, 13, 15};
  integer  settles[4] = '{0, 6, 9, 15};

  initial begin
    $timeformat(-9, 1, " ns", 0);
    // 1. Reset: every output known, trim mid-scale.
    rst_n = 1'b0;
    #100;
    check_reset_state("reset (asserted)");
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (4) @(negedge clk);
    check_reset_state("reset (released)");

    // 1b. trim_load after power-up restores the record, and calibrate is then ignored.
    restore(6'd29, 16'd40123, "trim_load after power-up");
    rises_before = gate_rises;
    calibrate    = 1'b1;
    repeat (300) @(negedge clk);
    calibrate    = 1'b0;
    check(gate_rises == rises_before && trim === 6'd29 && cal_count === 16'd40123,
          "calibrate while frozen after a restore: no read, record kept");
    do_read(4'd4, 4'd0, 400);
    check_timing(4, 0, "read after a restore");
    check_count("read after a restore");

    // 2. Normal read, 10 MHz ring, stress_en high, gate_log2 4.
    stress_en = 1'b1;
    repeat (2) @(negedge clk);
    check(stress === 1'b1, "idle: stress follows stress_en");
    set_ring_mhz(10.0);
    rises_before = ring_en_rises;
    do_read(4'd4, 4'd0, 400);
    check_timing(4, 0, "normal read");
    check_count("normal read");
    check(ref_cnt >= 158 && ref_cnt <= 162,
          $sformatf("normal read: %0d ring edges in a 16 us gate at 10 MHz", ref_cnt));
    check(ring_en_rises == rises_before + 1, "normal read: ring_en rises once");
    check(stress === 1'b1 && cycles(t_stress_rise - t_done_rise) == 1,
          "normal read: stress returns one cycle after done");
    check(ring_en === 1'b0, "normal read: ring_en low after the read");
    // Slow rings: the synchronised gate falls late, so the count must wait for ack.
    for (i = 0; i < 4; i = i + 1) begin
      set_ring_mhz(1.0 + 0.37 * i);
      do_read(4'd4, 4'd0, 400);
      check_timing(4, 0, $sformatf("%.2f MHz ring", 1.0 + 0.37 * i));
      check_count($sformatf("%.2f MHz ring", 1.0 + 0.37 * i));
    end
    set_ring_mhz(10.0);

    // 3. Gate clamping.
    for (i = 0; i < 4; i = i + 1) begin
      do_read(4'(gates[i]), 4'd0, 5000);
      check_timing(gates[i], 0, $sformatf("gate_log2=%0d", gates[i]));
      check_count($sformatf("gate_log2=%0d", gates[i]));
    end

    // 4. Settle clamping.
    for (i = 0; i < 4; i = i + 1) begin
      do_read(4'd4, 4'(settles[i]), 33000);
      check_timing(4, settles[i], $sformatf("settle_log2=%0d", settles[i]));
      check_count($sformatf("settle_log2=%0d", settles[i]));
    end

    // 5. Saturation at 16.5 MHz with a 4096-cycle gate, then 15 MHz without.
    set_ring_mhz(16.5);
    do_read(4'd12, 4'd0, 5000);
    check_timing(12, 0, "16.5 MHz");
    check(ref_cnt > 65535, $sformatf("16.5 MHz: %0d ring edges exceed 65535", ref_cnt));
    check(count === 16'hFFFF && overflow === 1'b1,
          $sformatf("16.5 MHz: count %0d overflow %b, expected 65535 and 1", count, overflow));
    set_ring_mhz(15.0);
    do_read(4'd12, 4'd0, 5000);
    check_timing(12, 0, "15 MHz");
    check_count("15 MHz");

    // 6. Stopped ring.
    // 6a. A saturated read, then a read with ring_clk held still.
    set_ring_mhz(16.5);
    do_read(4'd12, 4'd0, 5000);
    check(count === 16'hFFFF && overflow === 1'b1, "stopped ring: saturated read first");
    ring_alive = 1'b0;
    do_read(4'd4, 4'd0, 400);
    check(done === 1'b1 && t_done_rise - t_gate_rise <= (16 + 20) * CLK_PERIOD,
          "stopped ring after a saturated read: done within gate + 20 cycles");
    check(count === 16'd0 && overflow === 1'b0,
          $sformatf("stopped ring after a saturated read: count %0d overflow %b", count,
                    overflow));
    check(stress === 1'b1 && ring_en === 1'b0,
          "stopped ring after a saturated read: stress resumes, ring_en low");

    // 6b. A good read, then a read with ring_clk held still.
    ring_alive = 1'b1;
    set_ring_mhz(10.0);
    do_read(4'd4, 4'd0, 400);
    check_count("good read before a stopped ring");
    first_count = count;
    check(first_count > 0, "good read before a stopped ring: nonzero count");
    ring_alive = 1'b0;
    do_read(4'd4, 4'd0, 400);
    check(done === 1'b1 && t_done_rise - t_gate_rise <= (16 + 20) * CLK_PERIOD,
          "stopped ring: done within gate + 20 cycles");
    check(count === 16'd0 && overflow === 1'b0,
          $sformatf("stopped ring: count %0d (previous read %0d), expected 0", count,
                    first_count));
    check(stress === 1'b1 && ring_en === 1'b0, "stopped ring: stress resumes, ring_en low");

    // 6c. The ring stops inside the gate, so the synchronised gate stays high.
    ring_alive = 1'b1;
    fork
      do_read(4'd8, 4'd0, 1000);
      begin
        wait (dut.gate === 1'b1);
        #(100 * CLK_PERIOD);
        t_stop     = $realtime;
        ring_alive = 1'b0;
      end
    join
    check(done === 1'b1 && t_done_rise - t_gate_rise <= (256 + 20) * CLK_PERIOD,
          "ring stopped inside the gate: done within gate + 20 cycles");
    check(count === 16'd0 && overflow === 1'b0,
          $sformatf("ring stopped inside the gate: count %0d, expected 0", count));
    check(stress === 1'b1 && ring_en === 1'b0,
          "ring stopped inside the gate: stress resumes, ring_en low");

    // 6d. The ring runs again: the next read counts correctly.
    ring_alive = 1'b1;
    do_read(4'd4, 4'd0, 400);
    check_timing(4, 0, "read after a stopped ring");
    check_count("read after a stopped ring");
    check(count > 0, "read after a stopped ring: nonzero count");

    // 7. trim_load, then a warm reset.
    restore(6'd17, 16'd12345, "trim_load");
    fork
      do_read(4'd4, 4'd0, 400);
      begin
        wait (dut.gate === 1'b1);
        @(negedge clk);
        trim_load = 1'b1;
        @(negedge clk);
        trim_load = 1'b0;
      end
    join
    check(trim === 6'd17 && cal_count === 16'd12345 && frozen === 1'b1,
          "trim_load during a read is ignored");
    check_count("read with a loaded trim");
    // Warm reset inside a read: outputs return to their reset values at once.
    fork
      do_read(4'd4, 4'd0, 400);
      begin
        wait (dut.gate === 1'b1);
        #(3.3 * CLK_PERIOD);
        rst_n = 1'b0;
        #1;
        check_reset_state("warm reset");
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
      end
    join
    @(negedge clk);
    check(frozen === 1'b0 && trim === 6'd32, "after a warm reset: unfrozen, trim 32");
    restore(6'd17, 16'd12345, "trim_load after a warm reset");
    do_read(4'd4, 4'd0, 400);
    check_timing(4, 0, "read after a warm reset");
    check_count("read after a warm reset");

    // 8. A start held high starts one read only; calibrate changes nothing.
    calibrate    = 1'b1;
    rises_before = gate_rises;
    @(negedge clk);
    start = 1'b1;
    repeat (2 * (256 + 16 + 40)) @(negedge clk);
    check(gate_rises == rises_before + 1, "start held high: exactly one read");
    check(done === 1'b1 && stress === 1'b1 && ring_en === 1'b0,
          "start held high: done stays high, stress resumes, ring_en low");
    check(trim === 6'd17 && frozen === 1'b1, "calibrate is ignored");
    start     = 1'b0;
    calibrate = 1'b0;
    do_read(4'd4, 4'd0, 400);
    check(gate_rises == rises_before + 2, "start released and pulsed: one more read");
    check_count("read after a held start");

    // 9. Calibration at the slow, typical and fast parameter sets.
    for (i = 0; i < 3; i = i + 1) begin
      set_index = i;
      shift_mv  = 0.0;
      temp_c    = 27.0;
      rst_n     = 1'b0;
      repeat (2) @(negedge clk);
      rst_n = 1'b1;
      @(negedge clk);
      calibrate_and_check($sformatf("calibration, set %0d", i));
    end

    $display("%0d passed, %0d failed", n_pass, n_fail);
    $finish(0);
  end

  // Pulses trim_load with a record, then changes the inputs, which must not reach the outputs.
  task automatic restore(input logic [5:0] code, input logic [15:0] cal, input string tag);
    @(negedge clk);
    trim_in   = code;
    cal_in    = cal;
    trim_load = 1'b1;
    @(negedge clk);
    trim_load = 1'b0;
    trim_in   = ~code;
    cal_in    = ~cal;
    @(negedge clk);
    check(trim === code && cal_count === cal && frozen === 1'b1,
          $sformatf("%s: trim %0d cal_count %0d frozen %b", tag, trim, cal_count, frozen));
  endtask

  task automatic calibrate_and_check(input string tag);
    integer  expected;
    integer  reads;
    real     expected_count;
    realtime started;
    expected = predicted_code();
    started  = $realtime;
    reads    = gate_rises;
    @(negedge clk);
    calibrate = 1'b1;
    @(negedge clk);
    calibrate = 1'b0;
    // six trials of 256 + 4096 cycles and a few more
    while (frozen !== 1'b1 && $realtime < started + 6 * 4500 * CLK_PERIOD) @(negedge clk);
    repeat (2) @(negedge clk);
    check(frozen === 1'b1 && done === 1'b1, {tag, ": the search freezes and asserts done"});
    check(gate_rises == reads + 6, $sformatf("%s: %0d reads, expected 6", tag, gate_rises - reads));
    check(trim - expected <= 1 && expected - trim <= 1,
          $sformatf("%s: code %0d, the model predicts %0d", tag, trim, expected));
    expected_count = model_hz(trim, 0.0) * 4096.0e-6;
    check(cal_count - expected_count <= 2.0 && expected_count - cal_count <= 2.0 && count === cal_count,
          $sformatf("%s: cal_count %0d, count %0d, the model gives %.1f at code %0d", tag, cal_count, count,
                    expected_count, trim));
    check(ring_en === 1'b0 && stress === stress_en, {tag, ": ring stopped and stress back after the search"});
    $display("%s: code %0d (predicted %0d), cal_count %0d", tag, trim, expected, cal_count);

    // Ignored while frozen
    reads = gate_rises;
    calibrate = 1'b1;
    repeat (400) @(negedge clk);
    calibrate = 1'b0;
    check(gate_rises == reads && frozen === 1'b1, {tag, ": calibrate while frozen starts no read"});
  endtask

  initial begin
    #500_000_000;
    $display("FAIL: watchdog expired");
    $display("%0d passed, %0d failed", n_pass, n_fail + 1);
    $finish(0);
  end

endmodule

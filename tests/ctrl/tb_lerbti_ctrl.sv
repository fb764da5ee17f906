// Self-checking Icarus testbench of lerbti_ctrl.

`timescale 1ns / 1ps

module tb_lerbti_ctrl;

  localparam real CLK_PERIOD = 1000.0;  // 1 MHz reference

  // STIMULUS
  logic        clk         = 1'b0;
  logic        rst_n;                // driven from X to 0 at time 0
  logic        ring_clk    = 1'b0;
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

  // RING MODEL
  real    ring_half  = 50.0;  // half period in ns (10 MHz)
  bit     ring_alive = 1'b1;
  integer seed       = 32'd20251222;

  function automatic real ring_phase();
    integer r;
    r = $random(seed) & 32'h7fff_ffff;
    ring_phase = (r % 100000) / 100000.0 * 2.0 * ring_half;
  endfunction

  task automatic set_ring_mhz(input real mhz);
    ring_half = 1000.0 / mhz / 2.0;
  endtask

  always begin
    wait (ring_en === 1'b1 && ring_alive);
    #(ring_phase());
    while (ring_en === 1'b1 && ring_alive) begin
      #(ring_half) ring_clk = ~ring_clk;
    end
    ring_clk = 1'b0;
  end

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
    @(negedge clk);
    trim_in   = 6'd17;
    cal_in    = 16'd12345;
    trim_load = 1'b1;
    @(negedge clk);
    trim_load = 1'b0;
    trim_in   = 6'd5;
    cal_in    = 16'd999;
    @(negedge clk);
    check(trim === 6'd17 && cal_count === 16'd12345 && frozen === 1'b1,
          $sformatf("trim_load: trim %0d cal_count %0d frozen %b", trim, cal_count, frozen));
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
    @(negedge clk);
    trim_in   = 6'd17;
    cal_in    = 16'd12345;
    trim_load = 1'b1;
    @(negedge clk);
    trim_load = 1'b0;
    @(negedge clk);
    check(trim === 6'd17 && cal_count === 16'd12345 && frozen === 1'b1,
          "trim_load after a warm reset restores trim, cal_count and frozen");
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

    $display("%0d passed, %0d failed", n_pass, n_fail);
    $finish(0);
  end

  initial begin
    #200_000_000;
    $display("FAIL: watchdog expired");
    $display("%0d passed, %0d failed", n_pass, n_fail + 1);
    $finish(0);
  end

endmodule

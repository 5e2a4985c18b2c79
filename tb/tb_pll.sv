`timescale 1ns / 1fs
// tb_pll: self-checking bench of pll_ctrl with the real-number model of pll_analog.
//
// One test a run, chosen by +test=NAME (tb/run.py runs them all). Every check prints
//   CHECK <name> PASS|FAIL <what>
// figures print as `name = number`, and the run ends with `TEST <test> failures = <n>`; a run that
// does not reach that line counts as failed. The model takes its own plusargs (model/pll_analog_model.sv).
//
// FB, PS and INWIN reach the logic from the model, or, in the long tests, from the bench's own
// sources: an ideal FB locked to REF with its phase swept or wandering, or off frequency; INWIN then
// comes from the bench's own lock-window detector (the model's rule: edge error inside +-0.5 ns in
// the cycle), or is held high where a test is on the count rule alone.
module tb_pll;
  localparam real TREF = 20.0;          // ns
  localparam real FC   = 1.18e6;        // loop crossover the trim aims at (model/filter_design.py: 2 MHz bandwidth)
  localparam real RF   = 2600.0;        // filter R, ohm (the model's default)

  string  test, tnum;
  integer nfail = 0;

  // ---------------------------------------------------------------- REF
  bit   ref_run = 1;
  logic ref_clk = 1'b0;
  initial forever begin
    #(TREF / 2);
    ref_clk = ref_run ? ~ref_clk : 1'b0;
  end

  // ---------------------------------------------------------------- DUT and model
  logic       rst_n = 1'b1;
  logic       reg_we = 1'b0;
  logic [2:0] reg_addr = 3'd0;
  logic [7:0] reg_wdata = 8'd0, reg_rdata;
  logic       en_ldo, en_bias, cp_en, lock, lol;
  logic [1:0] pre;
  logic [5:0] band, icp;
  logic [2:0] nhalf;
  logic       fb_m, ps_m, iw_m;
  logic       fb_b = 1'b0, iw_b = 1'b0;
  bit         fb_sel = 0, iw_force = 0, iw_pat_on = 0;
  logic       iw_p = 1'b0;
  wire        fb_d = fb_sel ? fb_b : fb_m;
  wire        iw_d = iw_pat_on ? iw_p : (iw_force ? 1'b1 : (fb_sel ? iw_b : iw_m));

  pll_ctrl dut (
    .ref_clk(ref_clk), .rst_n(rst_n), .fb(fb_d), .ps(ps_m), .inwin(iw_d),
    .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
    .en_ldo(en_ldo), .en_bias(en_bias), .cp_en(cp_en), .pre(pre), .band(band), .icp(icp),
    .nhalf(nhalf), .lock(lock), .lol(lol));

  pll_analog_model u_model (
    .ref_clk(ref_clk), .en_ldo(en_ldo), .en_bias(en_bias), .cp_en(cp_en), .pre(pre), .band(band),
    .icp(icp), .nhalf(nhalf), .fb(fb_m), .ps(ps_m), .inwin(iw_m));

  // ---------------------------------------------------------------- bench FB source
  // mode 1: locked to REF, edge at REF + phase (phase from fb_phase_fn); mode 2: free-running period
  integer fb_mode = 0;
  real    fb_period = TREF;
  real    sweep_amp = 0.0;     // ns, triangular sweep
  integer sweep_len = 2000;    // cycles a full triangle
  real    wander = 0.0;        // ns, uniform +-wander a cycle
  integer kcyc = 0;
  integer seed = 12345;
  real    ph;
  function automatic real tri_wave(input integer k, input integer len);
    real x;
    x = $itor(k % len) / $itor(len);     // 0..1
    return (x < 0.5) ? (4.0 * x - 1.0) : (3.0 - 4.0 * x);
  endfunction
  always @(posedge ref_clk) begin
    if (fb_mode == 1) begin
      kcyc = kcyc + 1;
      ph = sweep_amp * tri_wave(kcyc, sweep_len);
      if (wander > 0.0) ph = ph + wander * (2.0 * $itor($urandom(seed) % 100001) / 100000.0 - 1.0);
      seed = seed + 1;
      // the edge of the next reference cycle
      fb_b <= #(TREF + ph) 1'b1;
      fb_b <= #(TREF + ph + TREF / 2) 1'b0;
    end
  end
  initial forever begin
    wait (fb_mode == 2);
    while (fb_mode == 2) begin
      #(fb_period / 2) fb_b = 1'b1;
      #(fb_period / 2) fb_b = 1'b0;
    end
  end

  // bench lock-window detector on the FB the logic sees (the model's rule, for the ideal FB)
  real t_rr = 0.0, berr = 0.0;
  bit  b_seen = 0;
  always @(posedge ref_clk) t_rr = $realtime;
  always @(posedge fb_d) begin
    berr = $realtime - t_rr;
    if (berr > TREF / 2) berr = berr - TREF;
    b_seen = 1;
  end
  always @(negedge ref_clk) begin
    iw_b <= b_seen && (berr < 0.5) && (berr > -0.5);
    b_seen = 0;
  end

  // ---------------------------------------------------------------- helpers
  task automatic check(input bit ok, input string name, input string what);
    if (!ok) nfail = nfail + 1;
    $display("CHECK %s %s %s", name, ok ? "PASS" : "FAIL", what);
  endtask

  task automatic wr(input logic [2:0] a, input logic [7:0] d);
    @(negedge ref_clk);
    reg_addr = a; reg_wdata = d; reg_we = 1'b1;
    @(negedge ref_clk);
    reg_we = 1'b0;
  endtask

  task automatic rd(input logic [2:0] a, output logic [7:0] d);
    @(negedge ref_clk);
    reg_addr = a;
    #1 d = reg_rdata;
  endtask

  task automatic reset_dut();
    rst_n = 1'b1;
    #1 rst_n = 1'b0;
    #(3 * TREF + 3) rst_n = 1'b1;
  endtask

  // wait for a condition with a time limit (ns from now); returns the time waited, -1 if never
  real t0w;
  task automatic wait_lock(input real limit, output real waited);
    t0w = $realtime;
    waited = -1.0;
    while ($realtime - t0w < limit) begin
      #(1.0);
      if (lock) begin
        waited = $realtime - t0w;
        break;
      end
    end
  endtask

  // LOCK must stay high (and LOL low) for `dur` ns
  task automatic hold_lock(input real dur, input string name);
    real t1;
    bit  ok;
    ok = 1;
    t1 = $realtime;
    while ($realtime - t1 < dur) begin
      @(posedge ref_clk);
      if (!lock || lol) ok = 0;
    end
    check(ok, name, $sformatf("LOCK high and LOL low for %0.1f us", dur / 1000.0));
  endtask

  // the model's assertions
  task automatic model_clean(input string name);
    check(u_model.errors == 0, name, $sformatf("model assertions failed: %0d", u_model.errors));
    $display("well_excursions = %0d", u_model.well_excursions);
  endtask

  // cold start to lock at ratio n: returns the lock time (us) from RST_N's rise, -1 if none
  real t_rel;
  task automatic cold_start(input integer n, output real t_us);
    real waited;
    reset_dut();
    t_rel = $realtime;
    repeat (4) @(posedge ref_clk);      // the logic's own reset is released two REF edges later
    if (n != 16) wr(3'd1, n[7:0]);      // during the regulator's wait: no restart
    wait_lock(25000.0 - ($realtime - t_rel), waited);
    t_us = (waited < 0) ? -1.0 : ($realtime - t_rel) / 1000.0;
  endtask

  // ---------------------------------------------------------------- tests
  logic [7:0] r4, r5, r6, r7, v;
  real    lt, g, g0, kv;
  integer n, k, fbn, nwin;
  real    t_stop, t_back;
  bit     ok, xs;

  initial begin
    if (!$value$plusargs("test=%s", test)) test = "cold16";
    $display("test = %s", test);

    if (test.substr(0, 3) == "cold") begin
      // ------------------------------------------------ cold start at one ratio
      tnum = test.substr(4, test.len() - 1);
      n = tnum.atoi();
      cold_start(n, lt);
      $display("lock_time_us_n%0d = %0.3f", n, lt);
      check(lt > 0 && lt <= 20.0, "lock_time", $sformatf("N = %0d: lock %0.3f us after RST_N (limit 20)", n, lt));
      if (lt > 0) begin
        rd(3'd5, r5); rd(3'd6, r6); rd(3'd7, r7); rd(3'd4, r4);
        $display("band_n%0d = %0d", n, r5[5:0]);
        $display("icp_n%0d = %0d", n, r6[5:0]);
        $display("dcount_n%0d = %0d", n, r7);
        check(r7 >= 40, "trim_dcount", $sformatf("N = %0d: count difference %0d (>= 40, DR6)", n, r7));
        check(r4[3] == 1'b0, "trim_sat", "trim not saturated");
        // Icp * |Kvco| / N at the lock point against 2 pi fc / R (DR7)
        kv = u_model.kvco_now();
        g  = r6[5:0] * u_model.icp_lsb_ua * 1e-6 * kv / n;
        g0 = 2.0 * 3.141592653589793 * FC / RF;
        $display("gain_err_pct_n%0d = %0.2f", n, 100.0 * (g / g0 - 1.0));
        $display("well_lock_v_n%0d = %0.4f", n, u_model.w);
        check(g / g0 > 0.95 && g / g0 < 1.05, "dr7_gain",
              $sformatf("N = %0d: Icp*Kvco/N %0.4g against %0.4g (within 5 %%)", n, g, g0));
        hold_lock(3000.0, "lock_holds");
        ph = u_model.last_err_ns;
        if (ph > TREF / 2) ph = ph - TREF;
        $display("phase_error_ps_n%0d = %0.1f", n, ph * 1000.0);
      end
      model_clean("model");

    end else if (test == "dr7") begin
      // ------------------------------------------------ FB locked, phase swept +-1 ns, 10,000 windows
      cold_start(16, lt);
      check(lt > 0, "dr7_lock", "locked before the sweep");
      // hand FB over to the bench at the model's phase (locked: at REF's edge), INWIN held high:
      // this test is on the count rule
      u_model.frozen = 1;
      iw_force = 1;
      sweep_amp = 1.0; sweep_len = 2000; kcyc = 0;
      @(posedge ref_clk);
      fb_mode = 1;
      #(TREF * 1.5);
      fb_sel = 1;
      nwin = 0; ok = 1;
      while (nwin < 10000) begin
        @(posedge ref_clk);
        if (dut.cnt_done && dut.state == 4'd8) nwin = nwin + 1;
        if (lol || !lock) begin ok = 0; break; end
      end
      $display("dr7_windows = %0d", nwin);
      check(ok && nwin >= 10000, "dr7_no_lol", $sformatf("%0d lock windows with FB swept +-1 ns: no LOL", nwin));

    end else if (test == "dr8") begin
      // ------------------------------------------------ REF stopped 1 us
      cold_start(16, lt);
      check(lt > 0, "dr8_lock", "locked before REF stops");
      hold_lock(1000.0, "dr8_before");
      @(negedge ref_clk);
      ref_run = 0;                        // REF stays low from here: the next rising edge is missing
      t_stop = $realtime + TREF / 2;      // the first missing REF edge
      // whole FB cycles from REF's last edge, since an edge count from the first missing REF edge
      // turns on the few picoseconds by which FB's edge there misses REF's
      fbn = -1;
      while (!lol && fbn < 100) begin
        @(posedge fb_d);
        fbn = fbn + 1;
        #0.01;
      end
      $display("dr8_lol_fb_cycles = %0d", fbn);
      check(lol && fbn <= 8, "dr8_lol", $sformatf("LOL %0d whole FB cycles after REF's last edge (<= 8)", fbn));
      check(!lock && !cp_en && pre == 2'b00, "dr8_park", "LOCK low, pump off at the middle preset");
      #(1000.0 - ($realtime - t_stop));
      ref_run = 1;
      t_back = $realtime;
      wait_lock(25000.0, lt);
      // no figure without a relock, so that the row on it fails
      if (lt > 0) $display("dr8_relock_us = %0.3f", lt / 1000.0);
      check(lt > 0 && lt <= 20000.0, "dr8_relock", $sformatf("relock %0.3f us after REF returned (<= 20)", lt / 1000.0));
      if (lt > 0) hold_lock(2000.0, "dr8_after");

    end else if (test == "dr19_slip") begin
      // ------------------------------------------------ FB 1 % off for 1,000 cycles
      cold_start(16, lt);
      check(lt > 0, "dr19_lock", "locked before the slip");
      u_model.frozen = 1;
      @(posedge ref_clk);
      fb_period = TREF * 1.01;
      #(TREF - 0.001);                    // next FB edge near REF's next edge, then drifting
      fb_mode = 2;
      fb_sel = 1;
      k = 0;
      while (!lol && k < 1000) begin @(posedge ref_clk); k = k + 1; end
      $display("dr19_lol_cycles = %0d", k);
      check(lol && k <= 200, "dr19_slip", $sformatf("LOL %0d reference cycles after FB went 1 %% off (<= 200)", k));

    end else if (test == "dr19_wander") begin
      // ------------------------------------------------ locked, +-0.3 ns of edge wander, 10,000 cycles
      cold_start(16, lt);
      check(lt > 0, "dr19w_lock", "locked before the wander");
      u_model.frozen = 1;
      sweep_amp = 0.0; wander = 0.3; kcyc = 0;
      @(posedge ref_clk);
      fb_mode = 1;
      #(TREF * 1.5);
      fb_sel = 1;
      ok = 1;
      for (k = 0; k < 10000; k = k + 1) begin
        @(posedge ref_clk);
        if (lol || !lock) begin ok = 0; break; end
      end
      check(ok, "dr19_wander", $sformatf("%0d locked cycles with +-0.3 ns of edge wander: no LOL", k));

    end else if (test == "nocal_slow" || test == "nocal_dead") begin
      // ------------------------------------------------ no band reaches the target (model +f_scale)
      reset_dut();
      t_rel = $realtime;
      while (dut.state != 4'd10 && $realtime - t_rel < 40000.0) @(posedge ref_clk);
      rd(3'd4, r4); rd(3'd5, r5);
      $display("nocal_fail_us = %0.3f", ($realtime - t_rel) / 1000.0);
      check(r4[7:4] == 4'd10, "nocal_state", $sformatf("status state %0d: FAIL (10)", r4[7:4]));
      check(r5[7] == 1'b1, "nocal_flag", "band found register flags the failed search");
      #5000;
      check(dut.state == 4'd10 && !lock && lol && !cp_en && pre == 2'b00, "nocal_parked",
            "stays in FAIL, LOL high, LOCK low, pump off at the middle preset");
      // a register write starts it again (and it fails again, flagged)
      wr(3'd0, 8'h03);
      #100;
      check(dut.state != 4'd10, "nocal_restart", "restart bit leaves FAIL");

    end else if (test == "lock_consec") begin
      // ------------------------------------------------ LOCK needs 32 CONSECUTIVE in-window cycles
      // INWIN from the bench: 31 cycles in, 1 out, over and over, from before the release; LOCK must
      // not rise; then INWIN stays high and LOCK rises after 32 cycles (DR18, the lock rule)
      iw_pat_on = 1;
      fork
        begin : pat
          integer c;
          c = 0;
          forever begin
            @(negedge ref_clk);
            iw_p = (c % 32) != 31;
            c = c + 1;
          end
        end
      join_none
      reset_dut();
      t_rel = $realtime;
      while (dut.state != 4'd7 && $realtime - t_rel < 40000.0) @(posedge ref_clk);
      check(dut.state == 4'd7, "consec_track", "the sequence reached tracking (released)");
      ok = 1;
      repeat (1000) begin
        @(posedge ref_clk);
        if (lock) ok = 0;
      end
      check(ok, "consec_no_lock", "INWIN high 31 of every 32 cycles for 1000 cycles: LOCK stays low");
      disable pat;
      @(negedge ref_clk) iw_p = 1'b0;     // one cycle out of the window, then in it for good
      @(negedge ref_clk) iw_p = 1'b1;
      k = 0;
      while (!lock && k < 200) begin
        @(posedge ref_clk);
        k = k + 1;
      end
      $display("consec_lock_cycles = %0d", k);
      check(lock && k >= 32 && k <= 40, "consec_lock",
            $sformatf("LOCK %0d cycles after INWIN stayed high (32 to 40)", k));
      iw_pat_on = 0;

    end else if (test == "nolock") begin
      // ------------------------------------------------ calibration passes, the loop never locks
      // (the model's WELL leaks 7 uA: a static edge error of about 1.45 ns, outside the window): three
      // acquisitions, then FAIL, never a hang
      reset_dut();
      t_rel = $realtime;
      while (dut.state != 4'd10 && $realtime - t_rel < 120000.0) @(posedge ref_clk);
      repeat (2) @(posedge ref_clk);     // the outputs follow the state one cycle later
      $display("nolock_fail_us = %0.3f", ($realtime - t_rel) / 1000.0);
      check(dut.state == 4'd10 && lol && !lock && !cp_en, "nolock_fail",
            "no lock after 3 acquisitions: FAIL, LOL high, pump off");

    end else if (test == "regs") begin
      // ------------------------------------------------ register block
      reset_dut();
      rd(3'd0, v); check(v == 8'h01, "reg_ctrl_reset", $sformatf("control %02x after reset (enable)", v));
      rd(3'd1, v); check(v == 8'd16, "reg_ratio_reset", $sformatf("ratio %0d after reset", v));
      wr(3'd1, 8'd9);  rd(3'd1, v); rd(3'd4, r4);
      check(v == 8'd16 && r4[2], "reg_odd", "ratio 9 refused: keeps 16, status says so");
      wr(3'd1, 8'd18); rd(3'd1, v); rd(3'd4, r4);
      check(v == 8'd16 && r4[2], "reg_high", "ratio 18 refused");
      wr(3'd1, 8'd6);  rd(3'd1, v); rd(3'd4, r4);
      check(v == 8'd16 && r4[2], "reg_low", "ratio 6 refused");
      wr(3'd1, 8'd17); rd(3'd1, v);
      check(v == 8'd16, "reg_odd_high", "ratio 17 refused");
      wr(3'd1, 8'd12); rd(3'd1, v); rd(3'd4, r4);
      check(v == 8'd12 && !r4[2] && nhalf == 3'd2, "reg_accept", "ratio 12 accepted, refusal cleared, nhalf 2");
      wr(3'd3, 8'd0);  rd(3'd3, v); rd(3'd4, r4);
      check(v == 8'd32 && r4[2], "reg_icp_zero", "icp 0 refused");
      wait_lock(25000.0, lt);
      check(lt > 0, "reg_lock12", $sformatf("lock at N = 12 (%0.2f us)", lt / 1000.0));
      // a ratio written while locked restarts the sequence
      wr(3'd1, 8'd16);
      #(TREF * 3);
      check(!lock && dut.state == 4'd9, "reg_restart_ratio", "ratio written while locked: LOCK low, sequence restarts");
      wait_lock(25000.0, lt);
      check(lt > 0 && nhalf == 3'd4, "reg_relock16", $sformatf("relock at N = 16 after %0.2f us", lt / 1000.0));
      rd(3'd5, r5); rd(3'd6, r6);
      // band override with the band found: restarts, skips the search
      wr(3'd2, {2'b0, r5[5:0]});
      #(TREF * 3);
      check(!lock, "reg_restart_band", "band written while locked: restart");
      wr(3'd0, 8'h05);
      #(TREF * 3);
      k = 0;
      while (dut.state == 4'd9 && k < 200) begin @(posedge ref_clk); k = k + 1; end
      #(TREF * 3);
      check(dut.state == 4'd4 || dut.state == 4'd5, "reg_band_ovr", $sformatf("band override: the search is skipped (state %0d)", dut.state));
      check(band == r5[5:0], "reg_band_out", "band output is the override");
      wait_lock(25000.0, lt);
      check(lt > 0, "reg_lock_bovr", "lock with the band override");
      // pump override as well: restart, release straight after the park
      wr(3'd3, r6);
      wr(3'd0, 8'h0d);
      #(TREF * 3);
      check(!lock, "reg_restart_pump", "pump override written: restart");
      wait_lock(25000.0, lt);
      check(lt > 0 && lt < 5000.0 && icp == r6[5:0], "reg_lock_povr", $sformatf("both overrides: lock %0.2f us after the write", lt / 1000.0));
      // restart bit
      wr(3'd0, 8'h0f);
      #(TREF * 3);
      check(!lock, "reg_restart_bit", "restart bit: LOCK falls, sequence restarts");
      wait_lock(25000.0, lt);
      check(lt > 0, "reg_lock_restart", "relock after the restart bit");
      // enable off: everything off
      wr(3'd0, 8'h00);
      #(TREF * 4);
      check(!en_ldo && !en_bias && !cp_en && pre == 2'b00 && !lock && !lol, "reg_disable", "enable off: all off, middle preset");
      rd(3'd4, r4);
      check(r4[7:4] == 4'd0, "reg_state_off", "status state OFF");

    end else if (test == "reset") begin
      // ------------------------------------------------ no unknown output after reset
      xs = 0;
      #2;
      rst_n = 1'b0;
      #1;
      if ($isunknown(en_ldo) || $isunknown(en_bias) || $isunknown(cp_en) || $isunknown(pre) ||
          $isunknown(band) || $isunknown(icp) || $isunknown(nhalf) || $isunknown(lock) ||
          $isunknown(lol) || $isunknown(reg_rdata)) xs = 1;
      check(!xs && en_ldo == 1'b0 && cp_en == 1'b0 && pre == 2'b00, "reset_state",
            "outputs known in reset, before any REF edge: pump off, middle preset (DR9)");
      #(3 * TREF) rst_n = 1'b1;
      for (k = 0; k < 1000; k = k + 1) begin
        @(negedge ref_clk);
        reg_addr = 3'(k % 8);
        #1;
        if ($isunknown(en_ldo) || $isunknown(en_bias) || $isunknown(cp_en) || $isunknown(pre) ||
            $isunknown(band) || $isunknown(icp) || $isunknown(nhalf) || $isunknown(lock) ||
            $isunknown(lol) || $isunknown(reg_rdata)) xs = 1;
      end
      check(!xs, "reset_no_x", "no X or Z on any output (every register read) for 20 us after reset");

    end else begin
      check(0, "test", {"unknown test ", test});
    end

    $display("TEST %s failures = %0d", test, nfail);
    $finish;
  end

  // a run that hangs is stopped here and counts as failed (no TEST line)
  initial begin
    #50_000_000;
    $display("TIMEOUT");
    $finish;
  end

endmodule

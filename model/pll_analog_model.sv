`timescale 1ns / 1fs
// pll_analog_model: real-number model of pll_analog, the analog core of singlewell-ringpll, with the
// ports that pll_analog has towards the logic. Every block is here, each with assertions on its
// inputs and its operating range: regulator, replica bias and swing loop, ring (a band table),
// output buffer, /2, counter and the /4 prescaler, detector, lock-window detector, pump with its
// presets, loop filter.
//
// Time advances in fixed steps (+model_step_ps) and at every event (reference and feedback edges,
// detector reset, pump and preset changes). Between two of these the filter is solved exactly for a
// constant pump current and the ring's phase is integrated (trapezoid); each ring cycle's end is
// placed by interpolation, so the dividers' edges fall at their exact times and the detector sees
// them there. 20 us from cold start is under 0.1 M events.
//
// Run-time parameters ($value$plusargs), name = unit, default in brackets. A measuring script
// hands it the figures of a corner:
//   regulator     +vring_v       V     ring rail VRING [1.40]
//                 +ldo_t_us      us    from en_ldo to VRING within 1 % [1.5]
//   replica bias  +bias_t_us     us    from en_bias to the bias (and the ring's swing) within 1 % [1.0]
//   swing loop    +swing_tau_ns  ns    time constant of the swing loop after a band change [30]
//                 +swing_step_pct %    ring frequency error just after a band change [2]
//   ring          +band_file     path  the band table: lines "band f_mid_mhz kappa_per_v [kappa2_per_v2]",
//                                      f at the middle preset, kappa = |df/dWELL| / f there;
//                                      '#' starts a comment. Without it, a geometric table:
//                 +f0_mhz        MHz   band 0 at the middle preset [270]
//                 +fstep_pct     %     frequency ratio between neighbouring bands [2.6]
//                 +kappa         1/V   |Kvco| / f [0.6]
//                 +kappa2        1/V2  curvature: f = f_mid (1 - kappa x + kappa2 x^2), x = WELL - middle tap [0]
//                 +f_scale       1     every band scaled by this (a corner or fault knob) [1]
//                 +cwell_pf      pF    the well's own capacitance, in parallel with C2 [0.95]
//                 +ring_phase0   cycles the ring's phase when it starts [0.37]
//   dividers      +div2_fmax_mhz MHz   the /2's highest input frequency; above it the /2 drops every
//                                      other cycle, so the counts read low (DR2) [5000]
//   detector      +pfd_reset_ps  ps    reset delay of the NAND detector [300]
//                 +pfd_offset_ps ps    FB later than REF at the detector, pins aligned (the input
//                                      buffers' mismatch, DR26); negative: REF later [0]
//   lock window   +win_ps        ps    INWIN threshold on the time UP and DN differ [500]
//   pump          +icp_lsb_ua    uA    pump current a code (Icp = icp * lsb; VREF / (120 R)) [3.85]
//                 +cp_mismatch_pct %   up current above down current, in % of Icp [0]
//                 +well_leak_na  nA    current into WELL, junction leakage (positive raises WELL) [0]
//   presets       +pre_mid_mv    mV    middle tap under VRING [60]
//                 +pre_dv_mv     mV    from the low to the high tap, centred on the middle [120]
//                 +pre_tau_ns    ns    time constant with which a preset pulls WELL and C1 [50]
//   filter        +r_ohm         ohm   R [2600]
//                 +c1_pf         pF    C1 [228]
//                 +c2_pf         pF    C2 [C1 / 20]
//   run           +model_step_ps ps    largest time step [500]
//                 +model_quiet         no message on a failed assertion (they are still counted)
//
// The output buffer is its delay only, common to the /2's input and CLK_OUT; REF's equal input
// buffer cancels it at the detector (DR26), whose remaining mismatch is +pfd_offset_ps.
//
// Sign: Kvco is negative (a higher WELL lowers f); UP (REF leading) sinks current from WELL.
// Assertion failures count in `errors` (WELL outside its span with the loop closed in
// `well_excursions`); a bench reads both. The ports mirror pll_analog's logic ports; CLK_OUT is not
// modelled as a signal (its frequency is `f_ring`).
module pll_analog_model (
  input  logic       ref_clk,   // REF
  input  logic       en_ldo,
  input  logic       en_bias,
  input  logic       cp_en,
  input  logic [1:0] pre,       // 00 middle, 01 low, 10 high, 11 none (loop closed)
  input  logic [5:0] band,
  input  logic [5:0] icp,
  input  logic [2:0] nhalf,     // N/2 - 4
  output logic       fb,        // /N: 50 MHz in lock
  output logic       ps,        // f/4 from the /2 and the transistor prescaler
  output logic       inwin      // edge error inside the window in the last reference cycle
);

  // ---------------------------------------------------------------- parameters (plusargs)
  real vring_v = 1.40, ldo_t_us = 1.5, bias_t_us = 1.0, swing_tau_ns = 30.0, swing_step_pct = 2.0;
  real f0_mhz = 270.0, fstep_pct = 2.6, kappa_d = 0.6, kappa2_d = 0.0, f_scale = 1.0;
  real cwell_pf = 0.95, ring_phase0 = 0.37, div2_fmax_mhz = 5000.0;
  real pfd_reset_ps = 300.0, pfd_offset_ps = 0.0, win_ps = 500.0;
  real icp_lsb_ua = 3.85, cp_mismatch_pct = 0.0, well_leak_na = 0.0;
  real pre_mid_mv = 60.0, pre_dv_mv = 120.0, pre_tau_ns = 50.0;
  real r_ohm = 2600.0, c1_pf = 228.0, c2_pf = -1.0, model_step_ps = 500.0;
  bit  quiet = 0;
  real f_mid [0:63];
  real kap [0:63];
  real kap2 [0:63];

  // ---------------------------------------------------------------- state
  real    t_last;          // time the state below is at, ns
  real    w, c;            // WELL and C1's top, relative to VRING, V
  real    phi;             // ring phase, cycles
  real    i_pump;          // current into WELL, A
  integer next_cyc;        // next whole ring cycle not yet scheduled
  bit     ring_on;
  real    t_ldo_on, t_bias_on, t_band;
  bit     d2, skip;        // /2 state; a skipped cycle at over-speed
  bit     ps_v;            // PS as last scheduled
  integer cnt, nh;         // counter /(N/2)
  bit     up, dn;
  real    t_diff;          // UP and DN differ since then
  bit     differ, bad_cycle;
  real    f_ring;          // ring frequency now, Hz
  real    last_err_ns;     // FB - REF at the detector, last pair of edges
  real    t_ref_rise;
  bit     frozen = 0;      // a bench may stop the model (its outputs then hold)
  integer errors = 0;
  integer well_excursions = 0;
  bit     well_out;
  bit     warned_div2;
  real    ca, cb, tau_rc;  // filter: well node (C2 + Cwell), C1, redistribution time constant

  task automatic fail(input string msg);
    errors = errors + 1;
    if (!quiet) $display("MODEL ERROR at %0.3f ns: %s", $realtime, msg);
  endtask

  // ---------------------------------------------------------------- set-up
  initial begin : setup
    string bf;
    integer fd, b, n;
    real f, k, k2;
    string line;
    if ($value$plusargs("vring_v=%f", vring_v)) ;
    if ($value$plusargs("ldo_t_us=%f", ldo_t_us)) ;
    if ($value$plusargs("bias_t_us=%f", bias_t_us)) ;
    if ($value$plusargs("swing_tau_ns=%f", swing_tau_ns)) ;
    if ($value$plusargs("swing_step_pct=%f", swing_step_pct)) ;
    if ($value$plusargs("f0_mhz=%f", f0_mhz)) ;
    if ($value$plusargs("fstep_pct=%f", fstep_pct)) ;
    if ($value$plusargs("kappa=%f", kappa_d)) ;
    if ($value$plusargs("kappa2=%f", kappa2_d)) ;
    if ($value$plusargs("f_scale=%f", f_scale)) ;
    if ($value$plusargs("cwell_pf=%f", cwell_pf)) ;
    if ($value$plusargs("ring_phase0=%f", ring_phase0)) ;
    if ($value$plusargs("div2_fmax_mhz=%f", div2_fmax_mhz)) ;
    if ($value$plusargs("pfd_reset_ps=%f", pfd_reset_ps)) ;
    if ($value$plusargs("pfd_offset_ps=%f", pfd_offset_ps)) ;
    if ($value$plusargs("win_ps=%f", win_ps)) ;
    if ($value$plusargs("icp_lsb_ua=%f", icp_lsb_ua)) ;
    if ($value$plusargs("cp_mismatch_pct=%f", cp_mismatch_pct)) ;
    if ($value$plusargs("well_leak_na=%f", well_leak_na)) ;
    if ($value$plusargs("pre_mid_mv=%f", pre_mid_mv)) ;
    if ($value$plusargs("pre_dv_mv=%f", pre_dv_mv)) ;
    if ($value$plusargs("pre_tau_ns=%f", pre_tau_ns)) ;
    if ($value$plusargs("r_ohm=%f", r_ohm)) ;
    if ($value$plusargs("c1_pf=%f", c1_pf)) ;
    if ($value$plusargs("c2_pf=%f", c2_pf)) ;
    if ($value$plusargs("model_step_ps=%f", model_step_ps)) ;
    if ($test$plusargs("model_quiet")) quiet = 1;
    if (c2_pf <= 0.0) c2_pf = c1_pf / 20.0;
    for (b = 0; b < 64; b = b + 1) begin
      f_mid[b] = f0_mhz * 1e6 * ((1.0 + fstep_pct / 100.0) ** b);
      kap[b]   = kappa_d;
      kap2[b]  = kappa2_d;
    end
    if ($value$plusargs("band_file=%s", bf)) begin
      fd = $fopen(bf, "r");
      if (fd == 0) begin
        $display("MODEL ERROR: cannot open band_file %s", bf);
        errors = errors + 1;
        $finish(2);
      end
      while (!$feof(fd)) begin
        line = "";
        if ($fgets(line, fd) == 0) break;
        if (line.len() == 0 || line.substr(0, 0) == "#") continue;
        k2 = 0.0;
        n = $sscanf(line, "%d %f %f %f", b, f, k, k2);
        if (n < 3) continue;
        if (n < 4) k2 = 0.0;
        if (b < 0 || b > 63 || f <= 0.0 || k <= 0.0) begin
          fail($sformatf("band_file: bad line '%s'", line));
          continue;
        end
        f_mid[b] = f * 1e6;
        kap[b]   = k;
        kap2[b]  = k2;
      end
      $fclose(fd);
    end
    // assertions on the parameters themselves
    if (vring_v < 1.2 || vring_v > 1.6) fail("vring_v outside 1.2..1.6 V");
    if (r_ohm <= 0 || c1_pf <= 0 || c2_pf <= 0 || cwell_pf < 0) fail("filter values must be positive");
    if (c2_pf + cwell_pf > c1_pf / 5.0) fail("C2 + Cwell above C1/5: the filter is not a series RC with a small shunt");
    if (cwell_pf > 0.0 && c2_pf < 10.0 * cwell_pf) fail("drawn C2 under 10x the well's capacitance (DR4)");
    if (pre_dv_mv / 2.0 > pre_mid_mv + 1e-9) fail("high preset tap above VRING (the ladder's taps are all at or below VRING)");
    ca = (c2_pf + cwell_pf) * 1e-12;
    cb = c1_pf * 1e-12;
    tau_rc = r_ohm * ca * cb / (ca + cb) * 1e9;   // ns
    w = -pre_mid_mv * 1e-3;
    c = w;
    phi = 0.0; next_cyc = 1; ring_on = 0; t_last = 0.0; i_pump = 0.0;
    d2 = 0; skip = 0; ps_v = 0; cnt = 0; nh = 8; up = 0; dn = 0; differ = 0; bad_cycle = 0;
    f_ring = 0.0; last_err_ns = 0.0; t_ref_rise = 0.0; t_ldo_on = 0.0; t_bias_on = 0.0; t_band = -1e9;
    well_out = 0; warned_div2 = 0;
    fb = 1'b0; ps = 1'b0; inwin = 1'b0;
  end

  // ---------------------------------------------------------------- regulator
  // VRING rises as 1 - exp(-t / tau) and is within 1 % at ldo_t_us.
  function automatic real vring_at(input real t);
    if (!en_ldo) return 0.0;
    return vring_v * (1.0 - $exp(-(t - t_ldo_on) / (ldo_t_us * 1e3 / $ln(100.0))));
  endfunction

  // ---------------------------------------------------------------- ring
  // f(band, WELL) = f_mid (1 - kappa x + kappa2 x^2), x = WELL - middle tap, times the bias's and
  // the swing loop's settling; zero while the ring is off.
  function automatic real ring_f(input real t, input real wv);
    real x, f, sb, ss;
    if (!ring_on) return 0.0;
    x  = wv + pre_mid_mv * 1e-3;
    f  = f_scale * f_mid[band] * (1.0 - kap[band] * x + kap2[band] * x * x);
    sb = 1.0 - $exp(-(t - t_bias_on) / (bias_t_us * 1e3 / $ln(100.0)));
    ss = 1.0 - swing_step_pct / 100.0 * $exp(-(t - t_band) / swing_tau_ns);
    f  = f * sb * ss;
    return (f > 0.0) ? f : 0.0;
  endfunction

  // |Kvco| at the present WELL, Hz/V (for a bench's check of Icp * Kvco / N)
  function automatic real kvco_now();
    real x;
    x = w + pre_mid_mv * 1e-3;
    return f_scale * f_mid[band] * (kap[band] - 2.0 * kap2[band] * x);
  endfunction

  // ---------------------------------------------------------------- filter, pump and presets
  function automatic real preset_tap();
    case (pre)
      2'b01:   return -pre_mid_mv * 1e-3 - pre_dv_mv * 0.5e-3;
      2'b10:   return -pre_mid_mv * 1e-3 + pre_dv_mv * 0.5e-3;
      default: return -pre_mid_mv * 1e-3;
    endcase
  endfunction

  // Advance every state to time t (ns): filter exactly for the present current, phase by trapezoid.
  task automatic advance(input real t);
    real dt, f0, f1, q, d, dinf, e, tap, ileak;
    dt = t - t_last;
    if (dt <= 0.0) return;
    f0 = ring_f(t_last, w);
    ileak = well_leak_na * 1e-9;
    if (pre != 2'b11) begin
      // a preset holds WELL and C1 at its tap through the ladder (the pump is off)
      tap = preset_tap();
      e = $exp(-dt / pre_tau_ns);
      w = tap + (w - tap) * e;
      c = tap + (c - tap) * e;
    end else begin
      q    = ca * w + cb * c + (i_pump + ileak) * dt * 1e-9;
      d    = w - c;
      dinf = (i_pump + ileak) * tau_rc * 1e-9 / ca;
      d    = dinf + (d - dinf) * $exp(-dt / tau_rc);
      w    = (q + cb * d) / (ca + cb);
      c    = (q - ca * d) / (ca + cb);
      // the pump's compliance: WELL cannot leave 0.6 V under to 0.3 V over VRING
      if (w > 0.3)  w = 0.3;
      if (w < -0.6) w = -0.6;
    end
    f1 = ring_f(t, w);
    phi = phi + 0.5 * (f0 + f1) * dt * 1e-9;
    f_ring = f1;
    t_last = t;
  endtask

  task automatic set_pump();
    real iu, id;
    iu = icp * icp_lsb_ua * 1e-6 * (1.0 + cp_mismatch_pct / 200.0);
    id = icp * icp_lsb_ua * 1e-6 * (1.0 - cp_mismatch_pct / 200.0);
    if (cp_en && pre == 2'b11) i_pump = (dn ? id : 0.0) - (up ? iu : 0.0);
    else                       i_pump = 0.0;
  endtask

  // ---------------------------------------------------------------- dividers: /2, /4 prescaler, counter
  // Each ring cycle's end toggles the /2; each rising edge of the /2 toggles PS and steps the counter
  // of N/2, which reloads N/2 from nhalf at its terminal count, where FB rises. While CP_EN is low
  // the counter loads on every edge and holds FB high, as div_count does (its EN is CP_EN): the first
  // FB rise after CP_EN comes on the (N/2 + 1)th edge. PS runs whatever CP_EN is.
  task automatic ring_cycle(input real at);   // at: delay from now, ns
    if (f_ring > div2_fmax_mhz * 1e6) begin
      if (!warned_div2) begin
        warned_div2 = 1;
        if (!quiet) $display("MODEL NOTE at %0.3f ns: ring at %0.1f MHz above the /2's %0.1f MHz: counts drop", $realtime, f_ring / 1e6, div2_fmax_mhz);
      end
      skip = !skip;
      if (skip) return;
    end
    d2 = !d2;
    if (!d2) return;
    ps_v = !ps_v;
    ps <= #(at) ps_v;
    if (!cp_en) begin
      cnt = -1;
      nh  = nhalf + 4;
      fb <= #(at) 1'b1;
      return;
    end
    cnt = cnt + 1;
    if (cnt >= nh) begin
      cnt = 0;
      nh  = nhalf + 4;
      fb <= #(at) 1'b1;
    end else if (cnt == nh / 2) begin
      fb <= #(at) 1'b0;
    end
  endtask

  // schedule every ring cycle that ends before the next step
  task automatic schedule(input real h);
    real f, tt;
    f = f_ring;
    if (!ring_on || f < 1e6) return;
    while (1) begin
      tt = (next_cyc - phi) / f * 1e9;   // ns from now
      if (tt > h) break;
      if (tt < 0.0) tt = 0.0;
      ring_cycle(tt);
      next_cyc = next_cyc + 1;
    end
  endtask

  real h;
  initial begin : stepper
    #0;
    h = model_step_ps * 1e-3;
    forever begin
      #(h);
      if (!frozen) begin
        advance($realtime);
        check_range();
        schedule(h);
      end
    end
  end

  // ---------------------------------------------------------------- control inputs
  always @(en_ldo) begin
    advance($realtime);
    if (en_ldo) t_ldo_on = $realtime;
    if (!en_ldo && en_bias) fail("regulator off while the bias is on");
  end

  always @(en_bias) begin
    advance($realtime);
    if (en_bias) begin
      if (vring_at($realtime) < 0.99 * vring_v) fail($sformatf("bias on with VRING at %0.3f V: the regulator has not settled", vring_at($realtime)));
      t_bias_on = $realtime;
      ring_on   = 1;
      phi       = ring_phase0;
      next_cyc  = 1;
      t_band    = -1e9;
    end else begin
      ring_on = 0;
    end
  end

  always @(band) begin
    advance($realtime);
    if ($isunknown(band)) fail("band unknown");
    t_band = $realtime;
  end

  always @(pre or cp_en or icp) begin
    advance($realtime);
    if ($isunknown(pre) || $isunknown(cp_en) || $isunknown(icp)) fail("pre, cp_en or icp unknown");
    if (cp_en && pre != 2'b11) fail("pump on against a preset");
    if (cp_en && icp == 6'd0) fail("pump on with icp = 0");
    if (pre == 2'b11 && !ring_on) fail("loop closed with the ring off");
    set_pump();
  end

  always @(nhalf) begin
    if ($isunknown(nhalf) || nhalf > 3'd4) fail($sformatf("nhalf %0d outside 0..4 (N = 8..16)", nhalf));
  end

  // WELL inside its span (VRING - 0.2 to VRING + 0.15 V) while the loop is closed
  task automatic check_range();
    bit out;
    out = cp_en && pre == 2'b11 && (w < -0.2 || w > 0.15);
    if (out && !well_out) begin
      well_excursions = well_excursions + 1;
      if (!quiet) $display("MODEL NOTE at %0.3f ns: WELL at VRING %+0.3f V, outside its span", $realtime, w);
    end
    well_out = out;
  endtask

  // ---------------------------------------------------------------- detector and lock window
  // The input buffers' mismatch delays one input (pfd_offset_ps).
  logic ref_d, fb_d;
  always @(ref_clk) ref_d <= #((pfd_offset_ps < 0.0) ? -pfd_offset_ps * 1e-3 : 0.0) ref_clk;
  always @(fb)      fb_d  <= #((pfd_offset_ps > 0.0) ?  pfd_offset_ps * 1e-3 : 0.0) fb;

  // UP and DN differ: time it (the reset pulse, both high, is not counted: DR25)
  task automatic differ_update();
    if (up != dn && !differ) begin
      differ = 1;
      t_diff = $realtime;
    end else if (up == dn && differ) begin
      differ = 0;
      if ($realtime - t_diff > win_ps * 1e-3) bad_cycle = 1;
    end
  endtask

  always @(posedge ref_d) begin
    if (!frozen) begin
      advance($realtime);
      t_ref_rise = $realtime;
      up = 1;
      set_pump();
      differ_update();
    end
  end

  always @(posedge fb_d) begin
    if (!frozen) begin
      advance($realtime);
      last_err_ns = $realtime - t_ref_rise;
      dn = 1;
      set_pump();
      differ_update();
    end
  end

  logic updn;
  always @(up or dn) updn = up & dn;
  always @(posedge updn) begin
    #(pfd_reset_ps * 1e-3);
    advance($realtime);
    up = 0;
    dn = 0;
    set_pump();
    differ_update();
  end

  // INWIN: the verdict on the cycle that ends at REF's falling edge, held until the next one
  always @(negedge ref_d) begin
    if (!frozen) begin
      if (differ && $realtime - t_diff > win_ps * 1e-3) bad_cycle = 1;
      inwin <= !bad_cycle;
      bad_cycle = 0;
    end
  end

endmodule

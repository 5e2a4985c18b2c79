// pll_ctrl: the control logic of singlewell-ringpll, clocked by REF (50 MHz).
//
// Start-up (architecture, section 5): reset state middle preset, pump off (DR9); regulator on, wait;
// bias on, wait; band search; gain trim; back to the middle preset; release (preset none, pump on);
// lock on INWIN. Loss of lock parks the pump at the middle preset and searches again (DR7, DR19);
// a REF watchdog clocked by FB does the same when REF stops (DR8).
//
// What is counted. The band search and the gain trim count PS (f_out/4, from the transistor
// prescaler) on both of its edges: one ripple counter for the rising and one for the falling edges,
// each gated through synchronisers on the opposite edge, summed. The sum has the resolution of an
// f_out/2 count (half a PS period: floor(x) + floor(x + 1/2) = floor(2x)) with no f_out/2 clock in
// the logic. A count over W reference cycles is PS2 = f_out * W * Tref / 2 = N * W / 2 at the target.
//   - Search: W = ceil(SEARCH_NW / N), target N * W / 2 (64 to 70 counts, 1.5 % a count).
//   - Trim (DR6, DR7): W = ceil(TRIM_NW / N) at the low and at the high preset, dV apart:
//       dcount = |Kvco| * dV * W * Tref / 2, and with N * W = TRIM_NW (to rounding)
//       dcount = |Kvco| * dV * TRIM_NW / (2 * N * fref),
//     so dcount goes as |Kvco| / N, as an FB count does, and N enters only through the window. The
//     pump current for crossover fc is Icp = 2 pi N fc / (R |Kvco|), that is
//       icp = Icp / ILSB = K1 * N * W / dcount,  K1 = pi * fc * dV / (fref * R * ILSB),
//     and K1 * N * W is a constant of each ratio (TRIM_NUM below), so icp = K / dcount with the
//     rounding of W / N corrected exactly. R * ILSB is a tracking product (the pump's unit current
//     is VREF across a copy of R, DR5) and dV a ratio of the preset ladder, so K1 holds at every
//     corner. A measured dcount >= 40 (quantisation <= 5 %: each count is within one half PS
//     period, the difference within two) needs an expected 42: TRIM_NW >= 2 * 42 / (kappa * dV).
//     With kappa = 0.32 per volt (the least |Kvco|/f of the ring, at the band nearest 800 MHz) and
//     dV = 0.12 V that is 2188, but the trim's two windows then take 10.9 us at N = 8 and the
//     model's lock time there is 21.5 us, over the 20 us of the lock row (model bench, tt 27 C):
//     with N * W fixed the longest windows fall at N = 8, where kappa is highest (0.66 per volt at
//     tt against 0.43 at N = 16). TRIM_NW = 1664 keeps the lock at N = 8 at 19.5 us and gives
//     dcount 41 at N = 16 at tt 27 C (the count difference is >= 40 down to kappa 0.40), 32 at
//     kappa 0.32: 4.2 us a count at N = 8, 2.1 us at N = 16. A faster counted clock or windows that
//     do not grow as 1/N would close both.
//   - Lock: FB counted over W_LOL reference cycles (W_LOL edges in lock, DR7).
//
// Wait times and windows are REF cycles (20 ns); the defaults are the product's. A transistor loop
// may use a copy with shorter waits (pll_ctrl_cosim states its own).
module pll_ctrl #(
  parameter int T_LDO         = 125,   // regulator wait, 2.5 us
  parameter int T_BIAS        = 75,    // bias and swing loop wait, 1.5 us (the first band trial settles in it)
  parameter int T_SETTLE      = 15,    // band trial settle, 0.3 us
  parameter int SEARCH_NW     = 128,   // search window N * W: W = 16 at N = 8, 8 at N = 16
  parameter int T_PRESET      = 15,    // settle after a preset change (trim, and back to the middle), 0.3 us
  parameter int TRIM_NW       = 1664,  // trim window N * W: see above
  parameter int TRIM_K1_MILLI = 890,   // K1 * 1000 = pi * 1.18 MHz * 0.12 V / (50 MHz * 10 mV) * 1000 (R * ILSB = VREF / 120)
  parameter int W_LOL         = 64,    // FB count window in lock
  parameter int LOCK_CYCLES   = 32,    // INWIN high this many consecutive cycles: LOCK
  parameter int INWIN_LOW     = 4,     // INWIN low this many consecutive cycles in lock: LOL (DR19)
  parameter int T_ACQ         = 400,   // no LOCK within 8 us of release: LOL, search again
  parameter int T_PARK        = 15,    // pump parked at the middle preset before a new search, 0.3 us
  parameter int T_DONE        = 40,    // a count's done flag must return within this: else the clock is dead
  parameter int MAX_RETRY     = 3,     // failed acquisitions in a row before FAIL
  parameter int WD_LIMIT      = 8,     // REF watchdog: FB cycles with no REF/2 toggle (DR8)
  parameter bit EN_RESET      = 1'b1,  // enable bit after reset: the sequence starts when RST_N rises
  parameter int N_RESET       = 16     // ratio after reset
) (
  input  logic       ref_clk,   // REF, 50 MHz
  input  logic       rst_n,     // RST_N, asynchronous
  input  logic       fb,        // FB from the divider (50 MHz in lock)
  input  logic       ps,        // PS = f_out / 4, free-running while the ring runs
  input  logic       inwin,     // lock-window detector: edge error inside +-0.5 ns this cycle
  input  logic       reg_we,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,
  output logic       en_ldo,
  output logic       en_bias,
  output logic       cp_en,
  output logic [1:0] pre,       // 00 middle (reset), 01 low, 10 high, 11 none (loop closed)
  output logic [5:0] band,
  output logic [5:0] icp,       // Icp = icp * about 3.85 uA (Icp R = icp * VREF/120)
  output logic [2:0] nhalf,     // N/2 - 4
  output logic       lock,
  output logic       lol
);

  // ---------------------------------------------------------------- states
  typedef enum logic [3:0] {
    S_OFF     = 4'd0,   // disabled: everything off, middle preset
    S_LDO     = 4'd1,   // regulator on, wait
    S_BIAS    = 4'd2,   // bias on, wait
    S_SEARCH  = 4'd3,   // band search at the middle preset
    S_TRIM_LO = 4'd4,   // trim count at the low preset
    S_TRIM_HI = 4'd5,   // trim count at the high preset
    S_CALC    = 4'd6,   // icp from the counts; WELL back to the middle preset
    S_TRACK   = 4'd7,   // released: pump on, waiting for LOCK
    S_LOCKED  = 4'd8,   // LOCK high, watching for loss of lock
    S_PARK    = 4'd9,   // pump off at the middle preset before a new search
    S_FAIL    = 4'd10   // calibration cannot succeed: parked, flagged, waits for a register write
  } state_t;

  localparam logic [1:0] PRE_MID = 2'b00, PRE_LOW = 2'b01, PRE_HIGH = 2'b10, PRE_NONE = 2'b11;

  // ---------------------------------------------------------------- constants of each ratio
  function automatic int cdiv(input int a, input int b);
    return (a + b - 1) / b;
  endfunction
  function automatic int w_search(input int n);
    return cdiv(SEARCH_NW, n);
  endfunction
  function automatic int w_trim(input int n);
    return cdiv(TRIM_NW, n);
  endfunction
  function automatic int trim_num(input int n);
    return (TRIM_K1_MILLI * n * w_trim(n) + 500) / 1000;
  endfunction

  // ---------------------------------------------------------------- reset synchroniser
  logic rst_m, rst_r;   // rst_r: REF-domain reset, released on REF's edge
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) {rst_r, rst_m} <= 2'b00;
    else        {rst_r, rst_m} <= {rst_m, 1'b1};

  // ---------------------------------------------------------------- registers
  logic       r_enable, r_bovr, r_povr, r_refused;
  logic [4:0] r_ratio;
  logic [5:0] r_band, r_icp;
  logic       wr_restart;      // a write that restarts a running sequence
  state_t     state;
  logic [3:0] state_code;

  always_ff @(posedge ref_clk or negedge rst_r)
    if (!rst_r) begin
      r_enable   <= EN_RESET;
      r_bovr     <= 1'b0;
      r_povr     <= 1'b0;
      r_refused  <= 1'b0;
      r_ratio    <= 5'(N_RESET);
      r_band     <= 6'd32;
      r_icp      <= 6'd32;
      wr_restart <= 1'b0;
    end else begin
      wr_restart <= 1'b0;
      if (reg_we) begin
        case (reg_addr)
          3'd0: begin
            r_enable <= reg_wdata[0];
            r_bovr   <= reg_wdata[2];
            r_povr   <= reg_wdata[3];
            wr_restart <= reg_wdata[1] || (reg_wdata[2] != r_bovr) || (reg_wdata[3] != r_povr);
          end
          3'd1: begin
            // even and 8..16, else refused: the register keeps its value
            if (!reg_wdata[0] && reg_wdata >= 8'd8 && reg_wdata <= 8'd16) begin
              r_ratio    <= reg_wdata[4:0];
              r_refused  <= 1'b0;
              wr_restart <= 1'b1;
            end else begin
              r_refused  <= 1'b1;
            end
          end
          3'd2: begin
            if (reg_wdata[7:6] == 2'b00) begin
              r_band     <= reg_wdata[5:0];
              r_refused  <= 1'b0;
              wr_restart <= 1'b1;
            end else r_refused <= 1'b1;
          end
          3'd3: begin
            // the pump is never run at zero current
            if (reg_wdata[7:6] == 2'b00 && reg_wdata[5:0] != 6'd0) begin
              r_icp      <= reg_wdata[5:0];
              r_refused  <= 1'b0;
              wr_restart <= 1'b1;
            end else r_refused <= 1'b1;
          end
          default: ;   // 4..7 read-only
        endcase
      end
    end

  logic [2:0] n_half;     // ratio in use (N/2 - 4), latched when a search starts
  assign nhalf = 3'(r_ratio[4:1] - 4'd4);   // the divider follows the register; it changes at terminal count

  // constants of the ratio in use
  logic [9:0]  ws, wt;     // search and trim windows, REF cycles
  logic [12:0] tgt;        // search target count
  logic [13:0] tnum;       // K1 * N * W of the trim
  always_comb begin
    case (n_half)
      3'd0:    begin ws = 10'(w_search(8));  wt = 10'(w_trim(8));  tgt = 13'(8  * w_search(8)  / 2); tnum = 14'(trim_num(8));  end
      3'd1:    begin ws = 10'(w_search(10)); wt = 10'(w_trim(10)); tgt = 13'(10 * w_search(10) / 2); tnum = 14'(trim_num(10)); end
      3'd2:    begin ws = 10'(w_search(12)); wt = 10'(w_trim(12)); tgt = 13'(12 * w_search(12) / 2); tnum = 14'(trim_num(12)); end
      3'd3:    begin ws = 10'(w_search(14)); wt = 10'(w_trim(14)); tgt = 13'(14 * w_search(14) / 2); tnum = 14'(trim_num(14)); end
      default: begin ws = 10'(w_search(16)); wt = 10'(w_trim(16)); tgt = 13'(16 * w_search(16) / 2); tnum = 14'(trim_num(16)); end
    endcase
  end

  // ---------------------------------------------------------------- counting windows
  // The main sequencer asks for a window (cnt_go, cnt_len, cnt_ps); the window opens and closes on
  // REF's falling edge; after the close the sequencer waits for the done flag (ack fallen, crossed
  // back through two flops) before it reads the count. A clock that never acknowledges, or never
  // lets go, within T_DONE cycles reads as a count of 0 (cnt_ok low): a dead ring never hangs the
  // sequence.
  typedef enum logic [1:0] {C_IDLE, C_CLR, C_OPEN, C_WAIT} cstate_t;
  cstate_t     cst;
  logic        cnt_go, cnt_ps, cnt_sel, cnt_done, cnt_ok, cnt_closed;
  logic [9:0]  cnt_len, cnt_t;
  logic [7:0]  cnt_to;
  logic        cnt_seen;
  logic        clr_ps, clr_fb, req_ps, req_fb;
  logic        win_ps, win_fb;                // falling-edge flops: the windows themselves
  logic [12:0] ps_count;
  logic [9:0]  fb_count;
  logic [13:0] cnt_val;                       // the count read, 0 if not ok
  logic        ack_ps, ack_fb, ack_m, ack_s;

  always_ff @(negedge ref_clk or negedge rst_r)
    if (!rst_r) {win_ps, win_fb} <= 2'b00;
    else        {win_ps, win_fb} <= {req_ps, req_fb};

  always_ff @(posedge ref_clk or negedge rst_r)
    if (!rst_r) {ack_s, ack_m} <= 2'b00;
    else        {ack_s, ack_m} <= {ack_m, cnt_sel ? ack_ps : ack_fb};

  always_ff @(posedge ref_clk or negedge rst_r)
    if (!rst_r) begin
      cst <= C_IDLE; cnt_sel <= 1'b0; cnt_t <= '0; cnt_to <= '0; cnt_seen <= 1'b0;
      clr_ps <= 1'b1; clr_fb <= 1'b1; req_ps <= 1'b0; req_fb <= 1'b0;
      cnt_done <= 1'b0; cnt_ok <= 1'b0; cnt_val <= '0; cnt_closed <= 1'b0;
    end else begin
      cnt_done   <= 1'b0;
      cnt_closed <= 1'b0;
      case (cst)
        C_IDLE: if (cnt_go) begin
          cnt_sel <= cnt_ps;
          clr_ps  <= cnt_ps;
          clr_fb  <= !cnt_ps;
          cnt_t   <= cnt_len;
          cst     <= C_CLR;
        end
        C_CLR: begin
          clr_ps <= 1'b0;
          clr_fb <= 1'b0;
          if (cnt_sel) req_ps <= 1'b1; else req_fb <= 1'b1;
          cnt_seen <= 1'b0;
          cst <= C_OPEN;
        end
        C_OPEN: begin
          if (ack_s) cnt_seen <= 1'b1;
          // a park (loss of lock, restart) closes the window at once
          if (cnt_t == 10'd1 || state == S_PARK || state == S_OFF) begin
            cnt_closed <= 1'b1;
            req_ps <= 1'b0;
            req_fb <= 1'b0;
            cnt_to <= '0;
            cst    <= C_WAIT;
          end else cnt_t <= cnt_t - 10'd1;
        end
        C_WAIT: begin
          if (ack_s) cnt_seen <= 1'b1;
          cnt_to <= cnt_to + 8'd1;
          if ((cnt_seen || ack_s) && !ack_s) begin
            cnt_ok   <= 1'b1;
            cnt_val  <= cnt_sel ? {1'b0, ps_count} : {4'b0, fb_count};
            cnt_done <= 1'b1;
            cst      <= C_IDLE;
          end else if (cnt_to == 8'(T_DONE)) begin
            cnt_ok   <= 1'b0;
            cnt_val  <= '0;
            cnt_done <= 1'b1;
            cst      <= C_IDLE;
          end
        end
        default: cst <= C_IDLE;
      endcase
    end

  // PS: both edges, each counter gated on the opposite edge
  logic [11:0] ps_cr, ps_cf;
  logic        ack_pr, ack_pf;
  pll_edge_counter #(.WIDTH(12), .FALLING(1'b0)) u_ps_r (
    .clk(ps), .clr(clr_ps), .win(win_ps), .count(ps_cr), .ack(ack_pr));
  pll_edge_counter #(.WIDTH(12), .FALLING(1'b1)) u_ps_f (
    .clk(ps), .clr(clr_ps), .win(win_ps), .count(ps_cf), .ack(ack_pf));
  assign ps_count = {1'b0, ps_cr} + {1'b0, ps_cf};
  assign ack_ps   = ack_pr | ack_pf;

  // FB: rising edges
  pll_edge_counter #(.WIDTH(10), .FALLING(1'b0)) u_fb (
    .clk(fb), .clr(clr_fb), .win(win_fb), .count(fb_count), .ack(ack_fb));

  // ---------------------------------------------------------------- REF watchdog (FB domain)
  logic wd_arm, wd_lost, wd_m, wd_s;
  pll_ref_watchdog #(.LIMIT(WD_LIMIT)) u_wd (
    .ref_clk(ref_clk), .fb(fb), .rst_n(rst_n), .arm(wd_arm), .lost(wd_lost));
  always_ff @(posedge ref_clk or negedge rst_r)
    if (!rst_r) {wd_s, wd_m} <= 2'b00;
    else        {wd_s, wd_m} <= {wd_m, wd_lost};

  // ---------------------------------------------------------------- INWIN
  logic iw_m, iw_s;
  always_ff @(posedge ref_clk or negedge rst_r)
    if (!rst_r) {iw_s, iw_m} <= 2'b00;
    else        {iw_s, iw_m} <= {iw_m, inwin};

  // ---------------------------------------------------------------- sequencer
  logic [9:0]  timer;
  logic        waiting;          // in a state's count phase (window asked for)
  logic [2:0]  sbit;             // search: bit under trial
  logic [5:0]  s_res, s_trial, s_best;
  logic [13:0] s_best_err;
  logic        s_extra;          // search: the extra trial at band 0
  logic        search_fail;
  logic [13:0] c_lo;
  logic [5:0]  band_found, icp_chosen;
  logic        trim_sat;
  logic [7:0]  trim_dcount;
  logic [5:0]  q_icp;            // trim division
  logic [2:0]  qbit;
  logic        q_run;
  logic        pend;             // a trim count still to be read
  logic signed [14:0] dcnt;
  logic [9:0]  lk_cnt;           // consecutive INWIN high / acquisition time
  logic [9:0]  acq_t;
  logic [2:0]  lo_cnt;           // consecutive INWIN low in lock
  logic        bad_prev;         // the previous lock window's count was off by 2 or more
  logic [1:0]  retries;
  logic        lock_q, lol_q;
  logic        cp_en_q;
  logic [1:0]  pre_q;
  logic        en_ldo_q, en_bias_q;
  logic [5:0]  band_q;

  // search: error of a count against the target; successive approximation keeps the bit while
  // the ring is still below the target; the nearest counted band so far, this trial included
  logic [13:0] err_now, ne;
  logic [5:0]  res, nb;
  always_comb begin
    err_now = (cnt_val >= {1'b0, tgt}) ? cnt_val - {1'b0, tgt} : {1'b0, tgt} - cnt_val;
    res     = (!s_extra && (cnt_val < {1'b0, tgt})) ? s_trial : s_res;
    nb      = (err_now < s_best_err) ? s_trial : s_best;
    ne      = (err_now < s_best_err) ? err_now : s_best_err;
  end
  // lock: a window whose FB count is off by 2 or more (or that never closed)
  logic lol_bad;
  assign lol_bad = !cnt_ok || (cnt_val >= 14'(W_LOL + 2)) || (cnt_val + 14'd2 <= 14'(W_LOL));

  // trim division: icp = round(tnum / dcount) by successive approximation,
  // keep the trial bit if trial * 2 * dcount <= 2 * tnum + dcount
  logic [5:0]  q_trial;
  logic [23:0] q_lhs, q_rhs, q_over;
  always_comb begin
    q_trial = q_icp | (6'd1 << qbit);
    q_lhs   = 24'(q_trial) * 24'(dcnt) * 24'd2;
    q_rhs   = 24'(tnum) * 24'd2 + 24'(dcnt);
    q_over  = 24'd128 * 24'(dcnt);     // the rounded quotient would be 64 or more
  end

  logic running;
  assign running = (state != S_OFF) && (state != S_LDO) && (state != S_BIAS);

  // after a (re)start or a park: search, or the trim, or the release, as the overrides ask
  function automatic state_t after_park(input logic bovr, input logic povr);
    if (!bovr)      return S_SEARCH;
    else if (!povr) return S_TRIM_LO;
    else            return S_CALC;
  endfunction

  always_ff @(posedge ref_clk or negedge rst_r)
    if (!rst_r) begin
      state <= S_OFF; timer <= '0; waiting <= 1'b0; cnt_go <= 1'b0; cnt_ps <= 1'b0; cnt_len <= '0;
      sbit <= '0; s_res <= '0; s_trial <= 6'd32; s_best <= '0; s_best_err <= '1; s_extra <= 1'b0;
      search_fail <= 1'b0; c_lo <= '0; band_found <= 6'd32; icp_chosen <= 6'd32;
      trim_sat <= 1'b0; trim_dcount <= '0; q_icp <= '0; qbit <= '0; q_run <= 1'b0; pend <= 1'b0; dcnt <= '0;
      lk_cnt <= '0; acq_t <= '0; lo_cnt <= '0; bad_prev <= 1'b0; retries <= '0;
      lock_q <= 1'b0; lol_q <= 1'b0; n_half <= 3'd4; band_q <= 6'd32;
    end else begin
      cnt_go <= 1'b0;
      if (!r_enable) begin
        state <= S_OFF;
        lock_q <= 1'b0;
        lol_q  <= 1'b0;
        retries <= '0;
        waiting <= 1'b0;
        pend    <= 1'b0;
      end else if (wr_restart && running) begin
        // a new ratio, band, pump current or override while running: start again from the park
        state   <= S_PARK;
        timer   <= 10'(T_PARK);
        lock_q  <= 1'b0;
        lol_q   <= 1'b0;
        retries <= '0;
        waiting <= 1'b0;
        pend    <= 1'b0;
      end else if (wd_s && (state == S_TRACK || state == S_LOCKED)) begin
        // REF came back after the watchdog parked the pump: loss of lock, search again
        state  <= S_PARK;
        timer  <= 10'(T_PARK);
        lock_q <= 1'b0;
        lol_q  <= 1'b1;
        waiting <= 1'b0;
      end else begin
        case (state)
          S_OFF: begin
            state <= S_LDO;
            timer <= 10'(T_LDO);
          end
          S_LDO: begin
            if (timer == 10'd0) begin
              state <= S_BIAS;
              timer <= 10'(T_BIAS);
            end else timer <= timer - 10'd1;
          end
          S_BIAS: begin
            // the band of the first trial is set here, so the bias wait is its settle
            band_q  <= r_bovr ? r_band : 6'd32;
            n_half  <= 3'(r_ratio[4:1] - 4'd4);
            if (timer == 10'd0) begin
              state   <= after_park(r_bovr, r_povr);
              timer   <= 10'd0;
              waiting <= 1'b0;
              sbit    <= 3'd5;
              s_res   <= '0;
              s_trial <= 6'd32;
              s_best_err <= '1;
              s_extra <= 1'b0;
            end else timer <= timer - 10'd1;
          end
          S_SEARCH: begin
            if (!waiting) begin
              if (timer == 10'd0) begin
                if (cst == C_IDLE && !cnt_go) begin
                  cnt_go  <= 1'b1; cnt_ps <= 1'b1; cnt_len <= ws;
                  waiting <= 1'b1;
                end
              end else timer <= timer - 10'd1;
            end else if (cnt_done) begin
              waiting <= 1'b0;
              timer   <= 10'(T_SETTLE);
              s_res      <= res;
              s_best     <= nb;
              s_best_err <= ne;
              if (!s_extra && sbit != 3'd0) begin
                sbit    <= sbit - 3'd1;
                s_trial <= res | (6'd1 << (sbit - 3'd1));
                band_q  <= res | (6'd1 << (sbit - 3'd1));
              end else if (!s_extra && res == 6'd0) begin
                // every trial was at or above the target: band 0 was never counted
                s_extra <= 1'b1;
                s_trial <= 6'd0;
                band_q  <= 6'd0;
              end else begin
                // Done. The result b is the highest band below the target and b + 1 the lowest
                // at or above it; the search counted both (b + 1 is the trial at b's lowest clear
                // bit), so the nearest counted band is the nearer of the two. More than 1/16 of
                // the target away (1.5 band steps, 70 to 125 mV of WELL) means no band reaches it.
                band_found <= nb;
                band_q     <= nb;
                if (ne > {5'b0, tgt[12:4]}) begin
                  search_fail <= 1'b1;
                  state       <= S_FAIL;
                end else begin
                  search_fail <= 1'b0;
                  state       <= state_t'(r_povr ? S_CALC : S_TRIM_LO);
                  timer       <= 10'(T_PRESET);
                end
              end
            end
          end
          // The preset moves on as soon as a window has closed; its count is read while the
          // next preset settles (pend).
          S_TRIM_LO: begin
            if (!waiting) begin
              if (timer == 10'd0) begin
                if (cst == C_IDLE && !cnt_go) begin
                  cnt_go  <= 1'b1; cnt_ps <= 1'b1; cnt_len <= wt;
                  waiting <= 1'b1;
                end
              end else timer <= timer - 10'd1;
            end else if (cnt_closed) begin
              state   <= S_TRIM_HI;
              waiting <= 1'b0;
              pend    <= 1'b1;
              timer   <= 10'(T_PRESET);
            end
          end
          S_TRIM_HI: begin
            if (pend && cnt_done) begin
              pend <= 1'b0;
              c_lo <= cnt_val;
              if (!cnt_ok) state <= S_FAIL;
            end
            if (!waiting) begin
              if (timer == 10'd0) begin
                if (cst == C_IDLE && !cnt_go && !pend) begin
                  cnt_go  <= 1'b1; cnt_ps <= 1'b1; cnt_len <= wt;
                  waiting <= 1'b1;
                end
              end else timer <= timer - 10'd1;
            end else if (cnt_closed) begin
              state   <= S_CALC;
              waiting <= 1'b0;
              pend    <= 1'b1;
              timer   <= 10'(T_PRESET);
              q_run   <= 1'b0;
            end
          end
          S_CALC: begin
            // WELL goes back to the middle preset while the count is read and the division runs
            if (pend && cnt_done) begin
              pend  <= 1'b0;
              dcnt  <= $signed({1'b0, c_lo}) - $signed({1'b0, cnt_val});
              q_icp <= '0;
              qbit  <= 3'd5;
              q_run <= 1'b1;
              if (!cnt_ok) state <= S_FAIL;
            end
            if (q_run) begin
              if (dcnt <= 0) begin
                icp_chosen  <= 6'd63;
                trim_sat    <= 1'b1;
                trim_dcount <= 8'd0;
                q_run       <= 1'b0;
              end else begin
                if (q_lhs <= q_rhs) q_icp <= q_trial;
                if (qbit == 3'd0) begin
                  q_run       <= 1'b0;
                  trim_dcount <= (dcnt > 255) ? 8'd255 : 8'(dcnt);
                  if (q_over <= q_rhs) begin
                    icp_chosen <= 6'd63;
                    trim_sat   <= 1'b1;
                  end else if (((q_lhs <= q_rhs) ? q_trial : q_icp) == 6'd0) begin
                    icp_chosen <= 6'd1;
                    trim_sat   <= 1'b1;
                  end else begin
                    icp_chosen <= (q_lhs <= q_rhs) ? q_trial : q_icp;
                    trim_sat   <= 1'b0;
                  end
                end else qbit <= qbit - 3'd1;
              end
            end
            if (timer == 10'd0) begin
              if (!q_run && !pend) begin
                state  <= S_TRACK;
                lk_cnt <= '0;
                acq_t  <= '0;
              end
            end else timer <= timer - 10'd1;
          end
          S_TRACK: begin
            acq_t <= acq_t + 10'd1;
            if (iw_s) lk_cnt <= lk_cnt + 10'd1;
            else      lk_cnt <= '0;
            if (iw_s && lk_cnt == 10'(LOCK_CYCLES - 1)) begin
              state    <= S_LOCKED;
              lock_q   <= 1'b1;
              lol_q    <= 1'b0;
              retries  <= '0;
              lo_cnt   <= '0;
              bad_prev <= 1'b0;
              waiting  <= 1'b0;
            end else if (acq_t == 10'(T_ACQ)) begin
              lol_q   <= 1'b1;
              if (retries == 2'(MAX_RETRY - 1)) begin
                state <= S_FAIL;
              end else begin
                retries <= retries + 2'd1;
                state   <= S_PARK;
                timer   <= 10'(T_PARK);
              end
            end
          end
          S_LOCKED: begin
            // FB windows back to back; INWIN every cycle
            if (!waiting) begin
              if (cst == C_IDLE && !cnt_go) begin
                cnt_go  <= 1'b1; cnt_ps <= 1'b0; cnt_len <= 10'(W_LOL);
                waiting <= 1'b1;
              end
            end else if (cnt_done) begin
              waiting <= 1'b0;
              bad_prev <= lol_bad;
              if (lol_bad && bad_prev) begin
                state  <= S_PARK;
                timer  <= 10'(T_PARK);
                lock_q <= 1'b0;
                lol_q  <= 1'b1;
              end
            end
            if (iw_s) lo_cnt <= '0;
            else if (lo_cnt != 3'd7) lo_cnt <= lo_cnt + 3'd1;
            if (!iw_s && lo_cnt == 3'(INWIN_LOW - 1)) begin
              state  <= S_PARK;
              timer  <= 10'(T_PARK);
              lock_q <= 1'b0;
              lol_q  <= 1'b1;
            end
          end
          S_PARK: begin
            // a count window still open finishes on its own; the next one waits for it
            if (timer == 10'd0 && cst == C_IDLE && !cnt_go) begin
              state   <= after_park(r_bovr, r_povr);
              timer   <= 10'(T_SETTLE);
              waiting <= 1'b0;
              n_half  <= 3'(r_ratio[4:1] - 4'd4);
              sbit    <= 3'd5;
              s_res   <= '0;
              s_trial <= r_bovr ? r_band : 6'd32;
              band_q  <= r_bovr ? r_band : 6'd32;
              s_best_err <= '1;
              s_extra <= 1'b0;
              q_run   <= 1'b0;
              pend    <= 1'b0;
            end else if (timer != 10'd0) timer <= timer - 10'd1;
          end
          S_FAIL: begin
            lock_q <= 1'b0;
            lol_q  <= 1'b1;
          end
          default: state <= S_OFF;
        endcase
      end
    end

  // ---------------------------------------------------------------- outputs
  // Registered one cycle after the state, so that no decode glitch reaches the analog core.
  always_ff @(posedge ref_clk or negedge rst_r)
    if (!rst_r) begin
      en_ldo_q <= 1'b0; en_bias_q <= 1'b0; cp_en_q <= 1'b0; pre_q <= PRE_MID;
    end else begin
      en_ldo_q  <= (state != S_OFF);
      en_bias_q <= (state != S_OFF) && (state != S_LDO);
      cp_en_q   <= (state == S_TRACK) || (state == S_LOCKED);
      case (state)
        S_TRIM_LO:         pre_q <= PRE_LOW;
        S_TRIM_HI:         pre_q <= PRE_HIGH;
        S_TRACK, S_LOCKED: pre_q <= PRE_NONE;
        default:           pre_q <= PRE_MID;
      endcase
    end

  assign wd_arm  = cp_en_q;
  assign en_ldo  = en_ldo_q;
  assign en_bias = en_bias_q;
  // the watchdog acts without REF: it parks the pump and flags the loss at once
  assign cp_en   = cp_en_q & ~wd_lost;
  assign pre     = wd_lost ? PRE_MID : pre_q;
  assign band    = band_q;
  assign icp     = r_povr ? r_icp : icp_chosen;
  assign lock    = lock_q & ~wd_lost;
  assign lol     = lol_q | wd_lost;

  // ---------------------------------------------------------------- read back
  assign state_code = state;
  always_comb begin
    case (reg_addr)
      3'd0:    reg_rdata = {4'b0, r_povr, r_bovr, 1'b0, r_enable};
      3'd1:    reg_rdata = {3'b0, r_ratio};
      3'd2:    reg_rdata = {2'b0, r_band};
      3'd3:    reg_rdata = {2'b0, r_icp};
      3'd4:    reg_rdata = {state_code, trim_sat, r_refused, lol, lock};
      3'd5:    reg_rdata = {search_fail, 1'b0, band_found};
      3'd6:    reg_rdata = {2'b0, icp_chosen};
      default: reg_rdata = trim_dcount;   // 7: the last trim's count difference (saturates at 255)
    endcase
  end

endmodule

// pll_count: the counters that run in the counted clock's own domain (PS or FB).
//
// A window opens and closes on REF's falling edge (the REF domain's `win`). In the counted domain it
// passes through two flops clocked on the edge opposite to the counted one, so the gated clock
// `gclk` only ever carries whole pulses. The counter is a ripple of toggle flops: only bit 0 and the
// two synchroniser flops run at the counted clock's rate, every later bit at half the rate of the one
// before it. The second synchroniser flop is `ack`, which the REF domain synchronises back: once
// `ack` has fallen there, the count is static and may be read.
//
// Rate: PS (f/4) reaches 500 MHz at the fastest trial band (1969 MHz at ff 125 C, the ring bench),
// so bit 0, the two synchroniser flops and the gate must toggle at 500 MHz (2.0 ns, 1.0 ns a half
// period: the synchroniser flop's clock-to-q and the gate's delay must fit in the half period in
// which the counted clock is low). Bit k runs at 500 MHz / 2^k. FB reaches 246 MHz (N = 8).

// One bit of the ripple: toggles on each rising edge of clk; cleared asynchronously.
module pll_tff (
  input  logic clk,
  input  logic clr,
  output logic q
);
  always_ff @(posedge clk or posedge clr)
    if (clr) q <= 1'b0;
    else     q <= ~q;
endmodule

// Counts the rising edges (FALLING = 0) or the falling edges (FALLING = 1) of clk inside the window.
// The window is synchronised by two flops on the counted edge and retimed by a third on the other
// edge, which drives the gate: the gate then opens and closes only in the half cycle in which the
// counted clock is idle, so gclk carries whole pulses. For FB in lock the synchroniser samples on FB's
// rising edge, half a reference period away from the REF falling edge that moves the window, and
// the retiming flop samples a signal of its own domain: the count is exact (W edges in W cycles).
module pll_edge_counter #(
  parameter int WIDTH   = 12,
  parameter bit FALLING = 1'b0
) (
  input  logic             clk,    // counted clock (PS or FB), free-running
  input  logic             clr,    // asynchronous clear from the REF domain; asserted only while win is low
  input  logic             win,    // window from the REF domain, changes on REF's falling edge
  output logic [WIDTH-1:0] count,  // valid once ack, synchronised into REF, has fallen
  output logic             ack     // the window as this domain sees it (the done flag when it falls)
);
  logic cclk, oclk, s1, s2, s3, gclk;

  assign cclk = FALLING ? ~clk : clk;   // the counted edge is cclk's rising edge
  assign oclk = ~cclk;
  always_ff @(posedge cclk or posedge clr)
    if (clr) begin
      s1 <= 1'b0;
      s2 <= 1'b0;
    end else begin
      s1 <= win;
      s2 <= s1;
    end
  always_ff @(posedge oclk or posedge clr)
    if (clr) s3 <= 1'b0;
    else     s3 <= s2;
  assign ack  = s3;
  assign gclk = cclk & s3;

  logic [WIDTH-1:0] q;
  logic [WIDTH-2:0] qn;
  assign qn = ~q[WIDTH-2:0];
  pll_tff u_b0 (.clk(gclk), .clr(clr), .q(q[0]));
  for (genvar k = 1; k < WIDTH; k++) begin : g_bit
    // bit k toggles when bit k-1 falls (counts up)
    pll_tff u_b (.clk(qn[k-1]), .clr(clr), .q(q[k]));
  end
  assign count = q;
endmodule

// REF watchdog (design review DR8), clocked by FB. REF/2 toggles on REF's falling edge, which lies
// half a reference period away from FB's rising edge in lock, and is synchronised into FB by two
// flops. When armed (loop closed), LIMIT FB cycles with no REF/2 toggle, the two synchroniser cycles
// included, set `lost`; it holds until the REF domain disarms (it does so once it has seen `lost`,
// after REF returns). At the fastest FB of a closed loop (246 MHz, N = 8) REF/2 changes every 4.9 FB
// cycles, at most 6 with a metastable sample: under LIMIT = 8.
//
// Disarming clears `lost` and the arm synchroniser asynchronously. `lost` parks the pump, and with
// CP_EN low the divider holds FB high, so a clear that waited for an FB edge would never come.
module pll_ref_watchdog #(
  parameter int LIMIT = 8
) (
  input  logic ref_clk,
  input  logic fb,
  input  logic rst_n,    // asynchronous reset (chip reset)
  input  logic arm,      // REF domain: the loop is closed
  output logic lost
);
  logic ref2;
  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) ref2 <= 1'b0;
    else        ref2 <= ~ref2;

  logic t1, t2, t3;
  always_ff @(posedge fb or negedge rst_n)
    if (!rst_n) {t1, t2, t3} <= '0;
    else        {t3, t2, t1} <= {t2, t1, ref2};

  // arm comes from a REF-domain flop, so the clear is glitch-free; it is released with FB held
  // high (the first FB edge comes a divider count after CP_EN), and a1 resynchronises arm
  logic clr_n;
  assign clr_n = rst_n & arm;

  logic a1, a2;
  logic [3:0] quiet;     // FB cycles since the last REF/2 change seen at t2
  always_ff @(posedge fb or negedge clr_n)
    if (!clr_n) begin
      {a1, a2} <= '0;
      quiet <= '0;
      lost  <= 1'b0;
    end else begin
      a1 <= arm;
      a2 <= a1;
      if (a2) begin
        if (t2 != t3) begin
          quiet <= '0;
        end else begin
          if (quiet != 4'(LIMIT)) quiet <= quiet + 4'd1;
          // two synchroniser cycles plus LIMIT - 2 quiet ones: LIMIT FB cycles since the last change
          if (quiet == 4'(LIMIT - 3)) lost <= 1'b1;
        end
      end
    end
endmodule

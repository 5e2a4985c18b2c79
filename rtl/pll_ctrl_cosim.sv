// pll_ctrl_cosim: pll_ctrl for ngspice's d_cosim (Verilator, `ngspice vlnggen`), with one input
// vector and one output vector, since vlnggen orders ports its own way. d_cosim lists a vector's
// bits most significant first: the instance's input list is din[16] ... din[0] and its output list
// dout[21] ... dout[0].
//
//   din[16]    RST_N         dout[21]     en_ldo
//   din[15]    REF           dout[20]     en_bias
//   din[14]    FB            dout[19]     cp_en
//   din[13]    PS            dout[18:17]  pre[1:0]
//   din[12]    INWIN         dout[16:11]  band[5:0]
//   din[11]    reg_we        dout[10:5]   icp[5:0]
//   din[10:8]  reg_addr      dout[4:2]    nhalf[2:0]
//   din[7:0]   reg_wdata     dout[1]      LOCK
//                            dout[0]      LOL
//
// The waits are shortened for the transistor loop, whose run must stay within its time budget:
// regulator 2.5 -> 0.2 us and bias 1.5 -> 0.2 us (the loop deck starts with VRING and the bias
// settled, or holds RST_N low until they are), band trial settle, preset settle and park
// 0.3 -> 0.1 us. The count windows (search, trim, lock), the lock rule and the loss-of-lock rules
// are the product's: they set the accuracy and the behaviour, not only the time. The power-up run
// (DR9) uses a copy with the product's waits, which rtl/Makefile's cosim-product writes and builds.
module pll_ctrl_cosim #(
  parameter int T_LDO    = 10,
  parameter int T_BIAS   = 10,
  parameter int T_SETTLE = 5,
  parameter int T_PRESET = 5,
  parameter int T_PARK   = 5,
  parameter int N_RESET  = 16
) (
  input  logic [16:0] din,
  output logic [21:0] dout
);
  logic       en_ldo, en_bias, cp_en, lock, lol;
  logic [1:0] pre;
  logic [5:0] band, icp;
  logic [2:0] nhalf;
  logic [7:0] reg_rdata;

  pll_ctrl #(
    .T_LDO(T_LDO), .T_BIAS(T_BIAS), .T_SETTLE(T_SETTLE), .T_PRESET(T_PRESET), .T_PARK(T_PARK),
    .N_RESET(N_RESET)
  ) u_ctrl (
    .ref_clk(din[15]), .rst_n(din[16]), .fb(din[14]), .ps(din[13]), .inwin(din[12]),
    .reg_we(din[11]), .reg_addr(din[10:8]), .reg_wdata(din[7:0]), .reg_rdata(reg_rdata),
    .en_ldo(en_ldo), .en_bias(en_bias), .cp_en(cp_en), .pre(pre), .band(band), .icp(icp),
    .nhalf(nhalf), .lock(lock), .lol(lol));

  assign dout = {en_ldo, en_bias, cp_en, pre, band, icp, nhalf, lock, lol};

  // register reads are not taken out through d_cosim
  /* verilator lint_off UNUSEDSIGNAL */
  logic unused;
  assign unused = ^reg_rdata;
  /* verilator lint_on UNUSEDSIGNAL */
endmodule

* pll_analog: the analog core of singlewell-ringpll, hand-written above the leaf cells.
*
* Ports (logic side in 1.8 V CMOS):
*   VDD VSS      supply 1.8 V +-5 %
*   VREF         1.20 V from the chip's bandgap (regulator and pump reference)
*   IREF         10 uA into the pin (bias of regulator and replica bias)
*   REF          50 MHz reference, CMOS
*   EN_LDO       regulator on
*   EN_BIAS      replica bias on (ring runs)
*   CP_EN        pump on (reset state: off)
*   PRE0 PRE1    preset: 00 middle (reset state), 01 low, 10 high, 11 none (loop closed)
*   B0..B5       band, binary, B5 most significant
*   ICP0..ICP5   pump current in 2 uA steps
*   N0 N1 N2     N/2 - 4 (N = 8..16)
*   CLK_OUT      400 to 800 MHz CMOS output (the bench loads it with 100 fF)
*   FB           divided clock (50 MHz in lock), to the logic's counters; held high while CP_EN is
*                low, so the first FB edge after the release comes K = N/2 clock periods of the /2
*                after the release (the divider starts on a reference edge, DR16)
*   PS           the output divided by 4 (the /2 and a second TSPC /2), counted by the logic's band
*                search and gain trim (DR6); runs whenever the ring runs
*   INWIN        lock window: high for a reference cycle whose UP and DN differed less than about
*                0.5 ns (DR18, DR25), held for the logic's read at REF rising
*
* Every block's supply pin goes through a 0 V source (vi_*, vr_*), so that the loop bench splits
* the supply current by block (design review DR12).
.subckt pll_analog VDD VSS VREF IREF REF EN_LDO EN_BIAS CP_EN PRE0 PRE1 B0 B1 B2 B3 B4 B5
+ ICP0 ICP1 ICP2 ICP3 ICP4 ICP5 N0 N1 N2 CLK_OUT FB PS INWIN

* --- supply split: VDD side
vi_ldo   VDD vdd_ldo  0
vi_buf   VDD vdd_buf  0
vi_div2  VDD vdd_div2 0
vi_cnt   VDD vdd_cnt  0
vi_pfd   VDD vdd_pfd  0
vi_cp    VDD vdd_cp   0
vi_rb    VDD vdd_rb   0
vi_ring  VDD vdd_ring 0
* --- VRING side (all of it comes through the regulator's pass device)
vr_ring  VRING vring_ring 0
vr_rb    VRING vring_rb   0
vr_buf   VRING vring_buf  0
vr_cp    VRING vring_cp   0

* regulator: VRING = 1.40 V from VREF; makes NBIAS from IREF
xldo  vdd_ldo VSS VREF IREF EN_LDO VRING NBIAS ldo

* oscillator: ring, replica bias and the output buffer
xvco  vdd_ring vdd_rb vdd_buf VSS vring_ring vring_rb vring_buf WELL NBIAS EN_BIAS B0 B1 B2 B3 B4 B5
+ CLK_OUT vco

* dividers: TSPC /2, then the counter /4../8 (held while CP_EN is low); the prescaler /2 for PS
xdiv2 vdd_div2 VSS CLK_OUT clk2 clk2b div2_tspc
xcnt  vdd_cnt VSS clk2 N0 N1 N2 CP_EN FB div_count
xdiv4 vdd_div2 VSS clk2 PS psb div2_tspc

* detector, pump with its presets, filter (C1 and C2 return to VRING)
* REF and FB each through an equal input buffer with an equal load (DR22, DR26); the lock window
* reads UP and DN and the buffered REF
xinr  vdd_pfd VSS REF refi refs inbuf
xinf  vdd_pfd VSS FB fbi fbs inbuf
xpfd  vdd_pfd VSS refi fbi up upb dn dnb CP_EN pfd
xlw   vdd_pfd VSS up upb dn dnb refs INWIN lock_window
xcp   vdd_cp VSS vring_cp VREF up upb dn dnb CP_EN PRE0 PRE1 ICP0 ICP1 ICP2 ICP3 ICP4 ICP5
+ WELL C1TOP cp
xlf   WELL C1TOP VRING loop_filter
.ends pll_analog

* d_cosim check: the Verilated pll_ctrl_cosim clocked by a pulse REF (tb/run.py puts in the path of
* the library it builds; by hand: sed s,@COSIM_SO@,build/cosim/pll_ctrl_cosim.so,)
* A stand-in oscillator: f_out = 500 MHz + 10 MHz x band, +-40 MHz at the low / high preset,
* 800 MHz once released (preset 11); PS = f_out/4 from a d_osc; FB a 50 MHz pulse 0.1 ns after REF;
* INWIN held high.
* d_cosim: the outputs 10 ps after the REF edge that moves them (its default delay is 1 ns)
.model ctrl d_cosim simulation="@COSIM_SO@" delay=10p

* analog sources
vref  refa 0 pulse(0 1.8 5n 50p 50p 9.95n 20n)
vfb   fba  0 pulse(0 1.8 5.1n 50p 50p 9.95n 20n)
vinw  inwa 0 1.8
vrst  rsta 0 pwl(0 0 100n 0 100.1n 1.8)
vzero zero 0 0

* analog to digital: thresholds at VDD/2, 1 ps delays (the XSPICE default is 1 ns)
.model adcb adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
aadc [rsta refa fba inwa] [rst ref fb inw] adcb
aadz [zero zero zero zero zero zero zero zero zero zero zero zero]
+ [we a2 a1 a0 d7 d6 d5 d4 d3 d2 d1 d0] adcb

* the logic: din[16:0] then dout[21:0], most significant bit first
acosim [rst ref fb ps inw we a2 a1 a0 d7 d6 d5 d4 d3 d2 d1 d0]
+ [en_ldo en_bias cp_en pre1 pre0 b5 b4 b3 b2 b1 b0 i5 i4 i3 i2 i1 i0 n2 n1 n0 lock lol] ctrl

* digital to analog (analog node names end in _a: SPICE names ignore case): 1.8 V CMOS levels, 50 ps edges (the default is 1 ns)
.model dacb dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 input_load=1f t_rise=50p t_fall=50p)
adac [en_ldo en_bias cp_en pre1 pre0 b5 b4 b3 b2 b1 b0 i5 i4 i3 i2 i1 i0 n2 n1 n0 lock lol]
+ [en_ldo_a en_bias_a cp_en_a pre1_a pre0_a b5_a b4_a b3_a b2_a b1_a b0_a i5_a i4_a i3_a i2_a i1_a i0_a n2_a n1_a n0_a lock_a lol_a] dacb
rl1 en_ldo_a 0 1meg
rl2 lock_a 0 1meg

* stand-in oscillator (control in units of 100 MHz of PS)
bband bandv 0 v = (v(b5_a)>0.9?32:0)+(v(b4_a)>0.9?16:0)+(v(b3_a)>0.9?8:0)+(v(b2_a)>0.9?4:0)+(v(b1_a)>0.9?2:0)+(v(b0_a)>0.9?1:0)
bctl ctl 0 v = (v(pre1_a)>0.9 && v(pre0_a)>0.9) ? 2.0 : (500e6 + 10e6*v(bandv) + (v(pre0_a)>0.9 ? 40e6 : 0) - (v(pre1_a)>0.9 ? 40e6 : 0)) / 4 / 100e6
rctl ctl 0 1meg
.model osc d_osc(cntl_array=[0 10] freq_array=[0 1e9] init_phase=0 rise_delay=1p fall_delay=1p)
aosc ctl ps osc

.control
set num_threads=1
tran 1n 12u 0 1n
let icpv = (v(i5_a)*32+v(i4_a)*16+v(i3_a)*8+v(i2_a)*4+v(i1_a)*2+v(i0_a))/1.8
let bandn = v(bandv)
let prev = (v(pre1_a)*2+v(pre0_a))/1.8
meas tran t_ldo  when v(en_ldo_a)=0.9 rise=1
meas tran t_bias when v(en_bias_a)=0.9 rise=1
meas tran t_rel  when v(cp_en_a)=0.9 rise=1
meas tran t_lock when v(lock_a)=0.9 rise=1
meas tran band_final find bandn at=11.9u
meas tran icp_final find icpv at=11.9u
meas tran pre_final find prev at=11.9u
.endc
.end

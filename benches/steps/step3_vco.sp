* Loop step 3: detector, pump, filter and the oscillator (ring, replica bias, buffer) in
* transistors; divider behavioural (d_fdiv on the buffer's CLK); VRING ideal 1.40 V; NBIAS from a
* bench copy of the regulator's IREF diode. Band 14, icp = 36 (2 uA steps); released at 0.1 us.
.include $ROOT/benches/steps/common_behavioural.inc
.include $ROOT/spice/ring.spice
.include $ROOT/spice/vco.spice
vdd vdd 0 {vdd}
vring vring 0 1.4
vref vref 0 {vref}
iref vdd nbias {iref}
xnb nbias nbias 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
vrefclk ref 0 pulse(0 {vdd} 2n 50p 50p 9.95n 20n)
vcp_en cp_en 0 pwl(0 0 0.1u 0 0.1001u {vdd})
vpre pre 0 pwl(0 0 0.1u 0 0.1001u {vdd})
vhi hi 0 {vdd}
vlo lo 0 0
* band 14 = 01110: B0..B4 = 0 1 1 1 0
xvco vdd vdd vdd 0 vring vring vring well nbias hi lo hi hi hi lo clk vco
cload clk 0 100f
aclk [clk] [clkd] adc_clk
adiv clkd fbd div16
adac [fbd] [fb] dac_18
xpfd vdd 0 ref fb up upb dn dnb pfd
xcp vdd 0 vring vref up upb dn dnb cp_en pre pre lo lo hi lo lo hi well c1top cp
xlf well c1top vring loop_filter
.ic v(xvco.xring.a1)=1.3 v(xvco.xring.a1n)=0.7
.save v(ref) v(fb) v(well)
.control
set num_threads=1
tran 25p 3u 0 25p
wrdata steps.txt v(ref) v(fb) v(well)
.endc
.end

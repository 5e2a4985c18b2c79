* Loop step 4: everything in transistors but the regulator: detector, pump, filter, oscillator,
* the TSPC /2 and the counter (N/2 = 8, nhalf = 100); VRING ideal 1.40 V; NBIAS from a bench copy of
* the regulator's IREF diode. Band 14, icp = 36 (2 uA steps); released at 0.1 us.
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
xvco vdd vdd vdd 0 vring vring vring well nbias hi lo hi hi hi lo clk vco
cload clk 0 100f
xdiv2 vdd 0 clk clk2 clk2b div2_tspc
xcnt vdd 0 clk2 lo lo hi fb div_count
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

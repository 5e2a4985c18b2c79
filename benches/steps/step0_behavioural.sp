* Loop step 0: every block behavioural (first closed loop of the plan, architecture section 4).
* Ideal PFD (two XSPICE flip-flops, 200 ps reset delay), ideal pump, series-RC filter returned to an
* ideal VRING, an XSPICE oscillator with the plan's gain (kappa = 2 per volt at 800 MHz, falling
* with WELL), an ideal divide-by-16. Release from the middle preset (1.34 V) at t = 0.
* Run: signoff sim signoff/ringpll.toml loop_step0 --corner tt
.param icp=28u r=2.5k c1=250p c2=12.5p
vring vring 0 1.4
vrefclk refa 0 pulse(0 1.8 1n 20p 20p 9.98n 20n)
aadc [refa] [refd] adc1
.model adc1 adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
* oscillator: f = 800 MHz * (1 - 2/V * (WELL - 1.34 V)), floored at 100 MHz
avco well vco osc1
.model osc1 d_osc(cntl_array=[1.0 1.2 1.34 1.55 1.8] freq_array=[1.344e9 1.1264e9 0.8e9 0.464e9 0.1e9]
+ duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)
adiv vco fbd div1
.model div1 d_fdiv(div_factor=16 high_cycles=8 i_count=0 rise_delay=1e-12 fall_delay=1e-12)
aone one pu1
.model pu1 d_pullup
azero zero pd1
.model pd1 d_pulldown
aff1 one refd zero rst up upb dff1
aff2 one fbd zero rst dn dnb dff1
.model dff1 d_dff(clk_delay=20e-12 set_delay=20e-12 reset_delay=20e-12 rise_delay=20e-12 fall_delay=20e-12)
aand [up dn] rst and1
.model and1 d_and(rise_delay=200e-12 fall_delay=20e-12)
adac [up dn fbd] [upa dna fba] dac1
.model dac1 dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=10e-12 t_fall=10e-12)
* pump: UP (reference leading) pulls WELL down, since Kvco is negative
bcp well vring i = {icp}*(v(upa)-v(dna))
r1 well c1top {r}
cc1 c1top vring {c1}
cc2 well vring {c2}
.ic v(well)=1.34 v(c1top)=1.34
.control
set num_threads=1
tran 20p 8u
meas tran tref when v(refa)=0.9 rise=last
meas tran tfb when v(fba)=0.5 rise=last
let perr = (tfb - tref) * 1e12
echo "phase_error_last_ps = $&perr"
meas tran well_end find v(well) at=7.9u
echo "well_end_v = $&well_end"
.endc
.end

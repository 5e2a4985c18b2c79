* Loop step 2: detector, pump (with its presets) and filter in transistors; oscillator and divider
* behavioural (d_osc with band 14's tuning), VRING and VREF ideal. Middle preset, pump off until
* 0.1 us; then preset none, pump on, icp = 36 (2 uA steps: 75 uA at tt, cp bench).
.include $ROOT/benches/steps/common_behavioural.inc
vdd vdd 0 {vdd}
vring vring 0 1.4
vref vref 0 {vref}
vrefclk ref 0 pulse(0 {vdd} 2n 50p 50p 9.95n 20n)
vcp_en cp_en 0 pwl(0 0 0.1u 0 0.1001u {vdd})
vpre pre 0 pwl(0 0 0.1u 0 0.1001u {vdd})
vhi hi 0 {vdd}
vlo lo 0 0
avco well vcod osc_b14
adiv vcod fbd div16
adac [fbd] [fb] dac_18
xpfd vdd 0 ref fb up upb dn dnb pfd
* icp = 36 = 100100: ICP0..ICP5 = 0 0 1 0 0 1
xcp vdd 0 vring vref up upb dn dnb cp_en pre pre lo lo hi lo lo hi well c1top cp
xlf well c1top vring loop_filter
.control
set num_threads=1
tran 25p 5u 0 25p
wrdata steps.txt v(ref) v(fb) v(well)
.endc
.end

* Loop step 1: the detector in transistors (pfd); pump, filter, oscillator and divider behavioural.
* Ideal pump of 75 uA (the cp bench's tt current at icp = 36; UP sinks from WELL, DN sources into
* it), ideal filter of the loop_filter's sizes (R 3.3 kOhm, C1 203 pF, C2 10.2 pF, returned to an ideal VRING), d_osc with band 14's tuning.
* Released from the middle preset (1.34 V) at t = 0.
.include $ROOT/benches/steps/common_behavioural.inc
vdd vdd 0 {vdd}
vring vring 0 1.4
vrefclk ref 0 pulse(0 {vdd} 2n 50p 50p 9.95n 20n)
avco well vcod osc_b14
adiv vcod fbd div16
adac [fbd] [fb] dac_18
xpfd vdd 0 ref fb up upb dn dnb pfd
bcp well vring i = 75u*(v(up)-v(dn))/{vdd}
r1 well c1top 3.3k
cc1 c1top vring 203p
cc2 well vring 10.2p
.ic v(well)=1.34 v(c1top)=1.34
.control
set num_threads=1
tran 25p 5u 0 25p
wrdata steps.txt v(ref) v(fb) v(well)
.endc
.end

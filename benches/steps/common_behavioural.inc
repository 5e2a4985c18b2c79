* Behavioural blocks of the loop steps (design record; not used by any row).
* The oscillator is an XSPICE d_osc with the ring's measured tuning curve of band 14 at tt, 27 C
* (ring bench, tt 27 C run of 2026-12-21: 872.4, 830.0, 794.6, 785.1, 708.9 MHz at WELL = 1.20,
* 1.29, 1.365, 1.385, 1.55 V), so the loop sees the ring's own gain (about -470 MHz/V).
.model osc_b14 d_osc(cntl_array=[1.0 1.20 1.29 1.365 1.385 1.55 1.8]
+ freq_array=[0.950e9 0.8724e9 0.8300e9 0.7946e9 0.7851e9 0.7089e9 0.600e9]
+ duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)
.model div16 d_fdiv(div_factor=16 high_cycles=8 i_count=0 rise_delay=1e-12 fall_delay=1e-12)
.model adc_clk adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
.model dac_18 dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=20e-12 t_fall=20e-12)

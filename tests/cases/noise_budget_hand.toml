# A hand-made input for the noise budget (model/noise_budget.py budget()), with the project's own
# figures at 800 MHz (architecture, sections 3 and 7): the as-built filter at tt, N = 16, the pump
# at 72 uA. Every PSD is white + flicker_1hz / f, and the loop is the first-order
# T = 1 / (1 + j f / f_b), so that each source's integral has a closed form
# (tests/test_noise_budget.py). By those closed forms: ring 5.00 ps, pump 1.99, filter resistor
# 1.25, VBN 2.21, VBP 2.84, VRING 1.02, reference 0.94; 6.74 ps in all. Each source carries 2 % or
# more of the total variance, so that one left out of the sum shows.

f0_hz = 800e6
n_div = 16
f_ref_hz = 50e6
temp_k = 300.15
kvco_hz_per_v = 1.2e9       # 1.5 per volt at 800 MHz, the low end of DR3
icp_a = 72e-6
r_ohm = 3.3e3
c1_f = 203e-12
c2_f = 10.2e-12

[grid]
f_start_hz = 1e3
f_stop_hz = 1e8
per_decade = 40

[loop]
f_b_hz = 2e6                # T = 1 / (1 + j f / f_b)

# three differential stages: six nodes, 30 fF at a 0.5 V swing; the NMF folded into gamma
[[ring_nodes]]
count = 6
gamma_rms = 0.25
gamma_dc = 0.04
q_max_c = 1.5e-14
s_i_white = 2.0e-23         # 4 k T gamma gm at gm of about 1 mS
s_i_flicker_1hz = 1.0e-17   # device corner 500 kHz

[s_icp]
white = 1.75e-23            # pump and detector in lock, A^2/Hz

[s_phi_ref]
white = 3.0e-14             # the 50 MHz reference, rad^2/Hz (-138 dBc/Hz)

[sources.vbn]
white = 1.0e-16             # 10 nV/rtHz at the replica amplifier (DR13)
k_hz_per_v = 1.3e9          # df/dVSW, about 2.8 times the well's (DR13)

[sources.vbp]
flicker_1hz = 1.6e-10       # 4 nV/rtHz at 10 MHz, all 1/f
k_hz_per_v = 1.0e9

[sources.vring]
white = 2.5e-17             # 5 nV/rtHz on the rail
k_hz_per_v = 1.2e9

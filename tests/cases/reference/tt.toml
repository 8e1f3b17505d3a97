# written by haloop bench --write-reference from studies/ci-reference.toml; the reference bench compares fresh runs with it
[figures]
r_m6_1000_a_rc_rise_delay_ps = 252.499
r_m6_1000_a_rc_rise_path_ps = 309.389
r_m6_1000_a_rc_rise_slew2080_ps = 244.39
r_m6_1000_a_rc_rise_slew1090_ps = 380.699
r_m6_1000_a_rlc_rise_delay_ps = 252.931
r_m6_1000_a_rlc_rise_path_ps = 309.556
r_m6_1000_a_rlc_rise_slew2080_ps = 240.445
r_m6_1000_a_rlc_rise_slew1090_ps = 373.425
r_m6_1000_b_rc_rise_glitch_mv = 167.089
r_m6_1000_b_rc_rise_rxglitch_mv = 1.04679
r_m6_1000_b_rlc_rise_glitch_mv = 173.179
r_m6_1000_b_rlc_rise_rxglitch_mv = 1.04023

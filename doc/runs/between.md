# Trims between the two specified targets

Written by `make between` (scripts/sweep_table.py and the Makefile) from these runs:

    signoff sim sweeps/between.toml between --corner tt,ss_cold,ss_hot,ff_hot,ff_cold --samples 0 -j 8

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| f0_130k_trimmed | ≥ -2 and ≤ 2 % | -0.4497 | 0.03609 | -0.1921 | -1.005 | 0.2317 |
| f0_167p74k_trimmed | ≥ -2 and ≤ 2 % | -0.4566 | 0.3234 | 0.002438 | -0.5524 | -0.7853 |
| f0_215k_trimmed | ≥ -2 and ≤ 2 % | 0.02877 | -0.1245 | -0.5662 | 0.556 | -0.2349 |
| f0_260k_trimmed | ≥ -2 and ≤ 2 % | -0.2308 | -0.889 | -0.3082 | -0.3998 | -0.3399 |

No row was missed.

Exit status of each step: all 0 

## Printed figures

    between tt: coarse_130k=10, fine_130k=0, f0_130k_khz=129.41, f0_130k_err_pct=-0.44966, q_130k=3.9404, gain_130k_db=-0.19776, coarse_167p74k=9, fine_167p74k=6, f0_167p74k_khz=166.97, f0_167p74k_err_pct=-0.45655, q_167p74k=3.8916, gain_167p74k_db=-0.31674, coarse_215k=6, fine_215k=1, f0_215k_khz=215.06, f0_215k_err_pct=0.028774, q_215k=3.9548, gain_215k_db=-0.20619, coarse_260k=5, fine_260k=4, f0_260k_khz=259.4, f0_260k_err_pct=-0.23076, q_260k=3.9213, gain_260k_db=-0.29436, fine_over_step=1.2573, ac_runs=39
    between ss_cold: coarse_130k=10, fine_130k=5, f0_130k_khz=130.05, f0_130k_err_pct=0.036088, q_130k=3.8561, gain_130k_db=-0.38579, coarse_167p74k=8, fine_167p74k=6, f0_167p74k_khz=168.28, f0_167p74k_err_pct=0.32336, q_167p74k=3.8363, gain_167p74k_db=-0.44748, coarse_215k=6, fine_215k=6, f0_215k_khz=214.73, f0_215k_err_pct=-0.1245, q_215k=3.8232, gain_215k_db=-0.49832, coarse_260k=4, fine_260k=3, f0_260k_khz=257.69, f0_260k_err_pct=-0.88898, q_260k=3.8565, gain_260k_db=-0.44716, fine_over_step=1.1996, ac_runs=38
    between ss_hot: coarse_130k=9, fine_130k=6, f0_130k_khz=129.75, f0_130k_err_pct=-0.19207, q_130k=3.8524, gain_130k_db=-0.41548, coarse_167p74k=7, fine_167p74k=7, f0_167p74k_khz=167.74, f0_167p74k_err_pct=0.0024382, q_167p74k=3.847, gain_167p74k_db=-0.4504, coarse_215k=5, fine_215k=7, f0_215k_khz=213.78, f0_215k_err_pct=-0.56619, q_215k=3.8507, gain_215k_db=-0.46609, coarse_260k=3, fine_260k=4, f0_260k_khz=259.2, f0_260k_err_pct=-0.30819, q_260k=3.8933, gain_260k_db=-0.38977, fine_over_step=1.221, ac_runs=34
    between ff_hot: coarse_130k=11, fine_130k=2, f0_130k_khz=128.69, f0_130k_err_pct=-1.0054, q_130k=3.8826, gain_130k_db=-0.32361, coarse_167p74k=9, fine_167p74k=3, f0_167p74k_khz=166.81, f0_167p74k_err_pct=-0.55243, q_167p74k=3.8983, gain_167p74k_db=-0.30639, coarse_215k=7, fine_215k=4, f0_215k_khz=216.2, f0_215k_err_pct=0.55605, q_215k=3.9178, gain_215k_db=-0.28573, coarse_260k=6, fine_260k=7, f0_260k_khz=258.96, f0_260k_err_pct=-0.3998, q_260k=3.9127, gain_260k_db=-0.31532, fine_over_step=1.295, ac_runs=28
    between ff_cold: coarse_130k=12, fine_130k=1, f0_130k_khz=130.3, f0_130k_err_pct=0.23174, q_130k=3.957, gain_130k_db=-0.15036, coarse_167p74k=11, fine_167p74k=7, f0_167p74k_khz=166.42, f0_167p74k_err_pct=-0.7853, q_167p74k=3.9199, gain_167p74k_db=-0.24116, coarse_215k=8, fine_215k=2, f0_215k_khz=214.5, f0_215k_err_pct=-0.23488, q_215k=3.975, gain_215k_db=-0.14517, coarse_260k=6, fine_260k=0, f0_260k_khz=259.12, f0_260k_err_pct=-0.33991, q_260k=4.0211, gain_260k_db=-0.068332, fine_over_step=1.2764, ac_runs=36
    row f0_130k_trimmed, met on the schematic: -1.00545 % (at least -2, at most 2) at ff_hot; 5 values from -1.0054 to 0.23174
    row f0_167p74k_trimmed, met on the schematic: -0.785302 % (at least -2, at most 2) at ff_cold; 5 values from -0.7853 to 0.32336
    row f0_215k_trimmed, met on the schematic: -0.566188 % (at least -2, at most 2) at ss_hot; 5 values from -0.56619 to 0.55605
    row f0_260k_trimmed, met on the schematic: -0.888977 % (at least -2, at most 2) at ss_cold; 5 values from -0.88898 to -0.23076
    Not a sign-off. Schematic of ota_integrator, ota_quarter, bias_dac, tgate, follower and 1 more; runs in build/sweeps/between/all/spec

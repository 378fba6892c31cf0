# Mismatch beyond the sign-off run

Written by `make mismatch` (scripts/sweep_table.py and the Makefile) from these runs:

    signoff sim sweeps/mismatch.toml trim --corner tt --samples 30 -j 8
    signoff sim sweeps/mismatch.toml trim --corner ss_hot,ff_hot --samples 10 -j 8
    signoff sim sweeps/mismatch.toml thd --corner ff_hot --samples 10 -j 8

| Row | Limit | ss_hot | ff_hot | tt |
|---|---|---|---|---|
| f0_100k_trimmed | ≥ -2 and ≤ 2 % | 0.4104 | -0.05058 | -0.2849 |
| f0_300k_trimmed | ≥ -2 and ≤ 2 % | -0.09548 | 0.9974 | -0.3198 |
| f0_300k_trimmed_mismatch | ≥ -2 and ≤ 2 % | -0.2298 to 0.7614 (10) | -1.056 to 1.152 (10) | -0.6599 to 0.7766 (30) |
| coarse_span_top | ≥ 300 kHz | 397.9 | 534.6 | 508.1 |
| coarse_span_bottom | ≤ 100 kHz | 33.79 | 46.45 | 43.66 |
| fine_over_coarse | ≥ 1 | 1.214 | 1.286 | 1.235 |
| q_100k | ≥ 3.2 and ≤ 4.8 | 3.858 | 3.848 | 3.903 |
| q_300k | ≥ 3.2 and ≤ 4.8 | 3.889 | 3.981 | 3.912 |
| q_300k_mismatch | ≥ 3.2 and ≤ 4.8 | 3.857 to 4.018 (10) | 3.889 to 4.076 (10) | 3.818 to 4.058 (30) |
| gain_100k | ≥ -1 and ≤ 1 dB | -0.3854 | -0.3896 | -0.2625 |
| gain_300k | ≥ -1 and ≤ 1 dB | -0.4217 | -0.1884 | -0.33 |
| gain_300k_mismatch | ≥ -1 and ≤ 1 dB | -0.5481 to -0.06716 (10) | -0.3341 to -0.03342 (10) | -0.5491 to 0.0218 (30) |
| f0_100k_trimmed_mismatch | ≥ -2 and ≤ 2 % | -0.7 to 0.5905 (10) | -0.7198 to 0.4503 (10) | -1.004 to 0.9491 (30) |
| q_100k_mismatch | ≥ 3.2 and ≤ 4.8 | 3.779 to 3.937 (10) | 3.77 to 3.926 (10) | 3.804 to 4.002 (30) |
| gain_100k_mismatch | ≥ -1 and ≤ 1 dB | -0.5104 to -0.2476 (10) | -0.5166 to -0.2236 (10) | -0.4857 to -0.09655 (30) |
| thd_300k | ≤ -40 dB |  | -54.66 |  |
| thd_300k_stretch | ≤ -46 dB |  | -54.66 |  |
| thd_300k_mismatch | ≤ -40 dB |  | -56.2 to -52.46 (10) |  |

No row was missed.

Exit status of each step: tt 0 slow_fast 0 thd 0 

## Printed figures

    trim tt: coarse_100k=13, fine_100k=4, f0_100k_khz=99.715, f0_100k_err_pct=-0.28487, q_100k=3.903, gain_100k_db=-0.26252, coarse_300k=4, fine_300k=5, f0_300k_khz=299.04, f0_300k_err_pct=-0.3198, q_300k=3.9122, gain_300k_db=-0.33001, f0_top_khz=508.11, f0_bottom_khz=43.663, fine_over_step=1.2348, ac_runs=20
    trim tt mismatch: coarse_100k=12..13(sigma 0.254), fine_100k=0..5(sigma 1.19), f0_100k_khz=98.996..100.95(sigma 0.603), f0_100k_err_pct=-1.0044..0.94913(sigma 0.603), q_100k=3.8045..4.0024(sigma 0.0475), gain_100k_db=-0.48572..-0.096551(sigma 0.106), coarse_300k=3..4(sigma 0.504), fine_300k=0..6(sigma 2.77), f0_300k_khz=298.02..302.33(sigma 1.14), f0_300k_err_pct=-0.65993..0.77657(sigma 0.379), q_300k=3.8179..4.058(sigma 0.0512), gain_300k_db=-0.54906..0.021799(sigma 0.12), f0_top_khz=497.95..515.89(sigma 4.11), f0_bottom_khz=42.547..44.464(sigma 0.444), fine_over_step=1.21..1.2802(sigma 0.0174), ac_runs=18..26(sigma 2.18)
    row f0_100k_trimmed, met on the schematic: -0.284867 % (at least -2, at most 2) at tt
    row f0_300k_trimmed, met on the schematic: -0.319799 % (at least -2, at most 2) at tt
    row f0_300k_trimmed_mismatch, met on the schematic: 0.776567 % (at least -2, at most 2) at tt sample 25; 30 values from -0.65993 to 0.77657
    row coarse_span_top, met on the schematic: 508.109 kHz (at least 300) at tt
    row coarse_span_bottom, met on the schematic: 43.6632 kHz (at most 100) at tt
    row fine_over_coarse, met on the schematic: 1.2348 (at least 1) at tt
    row q_100k, met on the schematic: 3.90301 (at least 3.2, at most 4.8) at tt
    row q_300k, met on the schematic: 3.91224 (at least 3.2, at most 4.8) at tt
    row q_300k_mismatch, met on the schematic: 3.81788 (at least 3.2, at most 4.8) at tt sample 28; 30 values from 3.8179 to 4.058
    row gain_100k, met on the schematic: -0.262516 dB (at least -1, at most 1) at tt
    row gain_300k, met on the schematic: -0.330006 dB (at least -1, at most 1) at tt
    row gain_300k_mismatch, met on the schematic: -0.549062 dB (at least -1, at most 1) at tt sample 28; 30 values from -0.54906 to 0.021799
    row f0_100k_trimmed_mismatch, met on the schematic: -1.00438 % (at least -2, at most 2) at tt sample 9; 30 values from -1.0044 to 0.94913
    row q_100k_mismatch, met on the schematic: 3.80445 (at least 3.2, at most 4.8) at tt sample 2; 30 values from 3.8045 to 4.0024
    row gain_100k_mismatch, met on the schematic: -0.485718 dB (at least -1, at most 1) at tt sample 28; 30 values from -0.48572 to -0.096551
    Not a sign-off. Schematic of ota_integrator, ota_quarter, bias_dac, tgate, follower and 1 more; runs in build/sweeps/mismatch/tt/spec
    trim ss_hot: coarse_100k=11, fine_100k=5, f0_100k_khz=100.41, f0_100k_err_pct=0.41036, q_100k=3.8577, gain_100k_db=-0.38545, coarse_300k=2, fine_300k=5, f0_300k_khz=299.71, f0_300k_err_pct=-0.095478, q_300k=3.8887, gain_300k_db=-0.42174, f0_top_khz=397.87, f0_bottom_khz=33.794, fine_over_step=1.214, ac_runs=21
    trim ff_hot: coarse_100k=14, fine_100k=7, f0_100k_khz=99.949, f0_100k_err_pct=-0.050576, q_100k=3.8478, gain_100k_db=-0.38965, coarse_300k=4, fine_300k=3, f0_300k_khz=302.99, f0_300k_err_pct=0.99737, q_300k=3.9812, gain_300k_db=-0.18836, f0_top_khz=534.57, f0_bottom_khz=46.452, fine_over_step=1.2864, ac_runs=19
    trim ss_hot mismatch: coarse_100k=11, fine_100k=4..6(sigma 0.471), f0_100k_khz=99.3..100.59(sigma 0.479), f0_100k_err_pct=-0.70001..0.59054(sigma 0.479), q_100k=3.779..3.9375(sigma 0.0458), gain_100k_db=-0.51041..-0.24765(sigma 0.0886), coarse_300k=1..2(sigma 0.516), fine_300k=0..6(sigma 2.78), f0_300k_khz=299.31..302.28(sigma 0.968), f0_300k_err_pct=-0.22981..0.76143(sigma 0.323), q_300k=3.8568..4.0177(sigma 0.0506), gain_300k_db=-0.54808..-0.067158(sigma 0.147), f0_top_khz=391.55..401.02(sigma 2.62), f0_bottom_khz=33.067..34.167(sigma 0.311), fine_over_step=1.1899..1.2735(sigma 0.0317), ac_runs=21..27(sigma 2.5)
    trim ff_hot mismatch: coarse_100k=13..14(sigma 0.516), fine_100k=1..7(sigma 2.73), f0_100k_khz=99.28..100.45(sigma 0.38), f0_100k_err_pct=-0.71981..0.45026(sigma 0.38), q_100k=3.7702..3.9255(sigma 0.0513), gain_100k_db=-0.51657..-0.22361(sigma 0.102), coarse_300k=4, fine_300k=2..3(sigma 0.422), f0_300k_khz=296.83..303.45(sigma 2.18), f0_300k_err_pct=-1.0562..1.1515(sigma 0.727), q_300k=3.8887..4.0761(sigma 0.0553), gain_300k_db=-0.33409..-0.033419(sigma 0.102), f0_top_khz=525.2..539.22(sigma 3.91), f0_bottom_khz=45.404..46.99(sigma 0.449), fine_over_step=1.2636..1.3279(sigma 0.0194), ac_runs=19..24(sigma 2.07)
    row f0_100k_trimmed, met on the schematic: 0.410355 % (at least -2, at most 2) at ss_hot; 2 values from -0.050576 to 0.41036
    row f0_300k_trimmed, met on the schematic: 0.997368 % (at least -2, at most 2) at ff_hot; 2 values from -0.095478 to 0.99737
    row f0_300k_trimmed_mismatch, met on the schematic: 1.15151 % (at least -2, at most 2) at ff_hot sample 1; 20 values from -1.0562 to 1.1515
    row coarse_span_top, met on the schematic: 397.865 kHz (at least 300) at ss_hot; 2 values from 397.87 to 534.57
    row coarse_span_bottom, met on the schematic: 46.4521 kHz (at most 100) at ff_hot; 2 values from 33.794 to 46.452
    row fine_over_coarse, met on the schematic: 1.21398 (at least 1) at ss_hot; 2 values from 1.214 to 1.2864
    row q_100k, met on the schematic: 3.84776 (at least 3.2, at most 4.8) at ff_hot; 2 values from 3.8478 to 3.8577
    row q_300k, met on the schematic: 3.88866 (at least 3.2, at most 4.8) at ss_hot; 2 values from 3.8887 to 3.9812
    row q_300k_mismatch, met on the schematic: 3.85683 (at least 3.2, at most 4.8) at ss_hot sample 10; 20 values from 3.8568 to 4.0761
    row gain_100k, met on the schematic: -0.389649 dB (at least -1, at most 1) at ff_hot; 2 values from -0.38965 to -0.38545
    row gain_300k, met on the schematic: -0.421737 dB (at least -1, at most 1) at ss_hot; 2 values from -0.42174 to -0.18836
    row gain_300k_mismatch, met on the schematic: -0.548082 dB (at least -1, at most 1) at ss_hot sample 3; 20 values from -0.54808 to -0.033419
    row f0_100k_trimmed_mismatch, met on the schematic: -0.719807 % (at least -2, at most 2) at ff_hot sample 10; 20 values from -0.71981 to 0.59054
    row q_100k_mismatch, met on the schematic: 3.77015 (at least 3.2, at most 4.8) at ff_hot sample 2; 20 values from 3.7702 to 3.9375
    row gain_100k_mismatch, met on the schematic: -0.516566 dB (at least -1, at most 1) at ff_hot sample 3; 20 values from -0.51657 to -0.22361
    Not a sign-off. Schematic of ota_integrator, ota_quarter, bias_dac, tgate, follower and 1 more; runs in build/sweeps/mismatch/slow_fast/spec
    thd ff_hot: coarse_300k=4, fine_300k=3, f0_300k_khz=302.99, f0_300k_err_pct=0.99737, q_300k=3.9812, gain_300k_db=-0.18836, vin_mvpp=99.967, thd_db=-54.662, ac_runs=9
    thd ff_hot mismatch: coarse_300k=4, fine_300k=2..3(sigma 0.422), f0_300k_khz=296.83..303.45(sigma 2.18), f0_300k_err_pct=-1.0562..1.1515(sigma 0.727), q_300k=3.8887..4.0761(sigma 0.0553), gain_300k_db=-0.33409..-0.033419(sigma 0.102), vin_mvpp=99.967, thd_db=-56.197..-52.458(sigma 1.21), ac_runs=7..9(sigma 0.843)
    row thd_300k, met on the schematic: -54.6623 dB (at most -40) at ff_hot
    row thd_300k_stretch, met on the schematic: -54.6623 dB (at most -46) at ff_hot
    row thd_300k_mismatch, met on the schematic: -52.4575 dB (at most -40) at ff_hot sample 7; 10 values from -56.197 to -52.458
    Not a sign-off. Schematic of ota_integrator, ota_quarter, bias_dac, tgate, follower and 1 more; runs in build/sweeps/mismatch/thd/spec

# Model records: trim map, THD against amplitude and long spectra

Written by `make model-records` (scripts/sweep_table.py and the Makefile) from these runs:

    signoff sim sweeps/model-records.toml model_map model_thd model_spectrum --corner tt,ss_cold,ss_hot,ff_hot,ff_cold --samples 0 -j 4

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| model_map_f0_100k | ≥ -2 and ≤ 2 % | -0.3098 | 0.3717 | 0.2415 | -0.106 | -0.04123 |
| model_map_f0_300k | ≥ -2 and ≤ 2 % | 0.3219 | -0.6826 | -0.3573 | 0.9277 | -0.3522 |
| model_map_top | ≥ 300 kHz | 507.2 | 456.9 | 396.2 | 533.3 | 622.1 |
| model_map_bottom | ≤ 100 kHz | 43.66 | 38.98 | 33.78 | 46.48 | 54.44 |
| model_map_fine_over_step | ≥ 1 | 1.228 | 1.191 | 1.197 | 1.272 | 1.228 |
| model_thd_100mvpp | ≤ -40 dB | -61.06 | -59.98 | -60.49 | -58.45 | -58.71 |
| model_vin_1pct | ≥ 100 mV | 524.3 | 456.1 | 505.2 | 514.3 | 440.1 |
| model_dynamic_range | ≥ 0 dB | 63.46 | 62.33 | 61.7 | 62.48 | 62.74 |
| model_thd_gap | ≥ -3 and ≤ 3 dB | 1.085 | 2.599 | **8.299** miss | 2.966 | 1.077 |
| model_spectrum_thd | ≤ -40 dB | -57.97 | -59.98 | -60.49 | -58.46 | -58.71 |
| model_spectrum_sfdr | ≥ 40 dB | 57.97 | 59.98 | 60.49 | 58.46 | 58.71 |

Misses:

- model_thd_gap at ss_hot: 8.299 against ≥ -3 and ≤ 3 dB

Exit status of each step: all 1 

## Printed figures

    model_map tt: coarse_100k=13, fine_100k=4, f0_100k_err_pct=-0.30978, coarse_300k=3, fine_300k=0, f0_300k_err_pct=0.32185, f0_top_khz=507.19, f0_bottom_khz=43.661, fine_over_step=1.2284
    model_map ss_cold: coarse_100k=12, fine_100k=4, f0_100k_err_pct=0.37172, coarse_300k=3, fine_300k=4, f0_300k_err_pct=-0.68256, f0_top_khz=456.92, f0_bottom_khz=38.98, fine_over_step=1.1906
    model_map ss_hot: coarse_100k=11, fine_100k=5, f0_100k_err_pct=0.24148, coarse_300k=2, fine_300k=5, f0_300k_err_pct=-0.35725, f0_top_khz=396.21, f0_bottom_khz=33.777, fine_over_step=1.1971
    model_map ff_hot: coarse_100k=14, fine_100k=7, f0_100k_err_pct=-0.10598, coarse_300k=4, fine_300k=3, f0_300k_err_pct=0.92773, f0_top_khz=533.3, f0_bottom_khz=46.476, fine_over_step=1.2721
    model_map ff_cold: coarse_100k=14, fine_100k=0, f0_100k_err_pct=-0.041227, coarse_300k=5, fine_300k=1, f0_300k_err_pct=-0.35216, f0_top_khz=622.08, f0_bottom_khz=54.445, fine_over_step=1.2284
    model_thd tt: coarse_300k=4, fine_300k=5, noise_uvrms=72.761, thd_100mvpp_db=-61.064, vin_1pct_mvpp=524.31, vout_1pct_mvpp=306.45, dynamic_range_db=63.458, transistor_vin_mvpp=524.13, transistor_thd_db=-38.915, thd_gap_db=1.085, ac_runs=8
    model_thd ss_cold: coarse_300k=3, fine_300k=4, noise_uvrms=70.473, thd_100mvpp_db=-59.976, vin_1pct_mvpp=456.15, vout_1pct_mvpp=260.58, dynamic_range_db=62.328, transistor_vin_mvpp=455.98, transistor_thd_db=-37.401, thd_gap_db=2.5991, ac_runs=9
    model_thd ss_hot: coarse_300k=2, fine_300k=5, noise_uvrms=85.571, thd_100mvpp_db=-60.49, vin_1pct_mvpp=505.21, vout_1pct_mvpp=294.5, dynamic_range_db=61.704, transistor_vin_mvpp=505.01, transistor_thd_db=-31.701, thd_gap_db=8.2992, ac_runs=8
    model_thd ff_hot: coarse_300k=4, fine_300k=3, noise_uvrms=81.827, thd_100mvpp_db=-58.453, vin_1pct_mvpp=514.3, vout_1pct_mvpp=308.03, dynamic_range_db=62.483, transistor_vin_mvpp=514.1, transistor_thd_db=-37.034, thd_gap_db=2.9656, ac_runs=9
    model_thd ff_cold: coarse_300k=5, fine_300k=1, noise_uvrms=67.734, thd_100mvpp_db=-58.705, vin_1pct_mvpp=440.08, vout_1pct_mvpp=262.67, dynamic_range_db=62.741, transistor_vin_mvpp=439.94, transistor_thd_db=-38.923, thd_gap_db=1.0772, ac_runs=13
    model_spectrum tt: coarse_300k=3, fine_300k=0, vin_mvpp=99.967, thd_db=-57.967, hd2_dbc=-161.03, hd3_dbc=-57.967, sfdr_db=57.967, sfdr_spur_khz=900
    model_spectrum ss_cold: coarse_300k=3, fine_300k=4, vin_mvpp=99.967, thd_db=-59.978, hd2_dbc=-158.71, hd3_dbc=-59.978, sfdr_db=59.978, sfdr_spur_khz=900
    model_spectrum ss_hot: coarse_300k=2, fine_300k=5, vin_mvpp=99.967, thd_db=-60.494, hd2_dbc=-160.14, hd3_dbc=-60.494, sfdr_db=60.494, sfdr_spur_khz=900
    model_spectrum ff_hot: coarse_300k=4, fine_300k=3, vin_mvpp=99.967, thd_db=-58.457, hd2_dbc=-164.46, hd3_dbc=-58.457, sfdr_db=58.457, sfdr_spur_khz=900
    model_spectrum ff_cold: coarse_300k=5, fine_300k=1, vin_mvpp=99.967, thd_db=-58.708, hd2_dbc=-158.71, hd3_dbc=-58.708, sfdr_db=58.708, sfdr_spur_khz=900
    row model_map_f0_100k, met on the schematic: 0.371719 % (at least -2, at most 2) at ss_cold; 5 values from -0.30978 to 0.37172
    row model_map_f0_300k, met on the schematic: 0.927732 % (at least -2, at most 2) at ff_hot; 5 values from -0.68256 to 0.92773
    row model_map_top, met on the schematic: 396.21 kHz (at least 300) at ss_hot; 5 values from 396.21 to 622.08
    row model_map_bottom, met on the schematic: 54.4446 kHz (at most 100) at ff_cold; 5 values from 33.777 to 54.445
    row model_map_fine_over_step, met on the schematic: 1.19062 (at least 1) at ss_cold; 5 values from 1.1906 to 1.2721
    row model_thd_100mvpp, met on the schematic: -58.453 dB (at most -40) at ff_hot; 5 values from -61.064 to -58.453
    row model_vin_1pct, met on the schematic: 440.082 mV (at least 100) at ff_cold; 5 values from 440.08 to 524.31
    row model_dynamic_range, met on the schematic: 61.7044 dB (at least 0) at ss_hot; 5 values from 61.704 to 63.458
    row model_thd_gap, missed on the schematic: 8.29917 dB (at least -3, at most 3) at ss_hot; 5 values from 1.0772 to 8.2992, 1 outside
    row model_spectrum_thd, met on the schematic: -57.9671 dB (at most -40) at tt; 5 values from -60.494 to -57.967
    row model_spectrum_sfdr, met on the schematic: 57.9672 dB (at least 40) at tt; 5 values from 57.967 to 60.494
    Not a sign-off. Schematic of ota_integrator, ota_quarter, bias_dac, tgate, follower and 1 more; runs in build/sweeps/model-records/all/spec

# Crossings outside the locked corners

Written by `make crossings` (scripts/sweep_table.py and the Makefile) from these runs:

    signoff sim sweeps/crossings.toml ota array dac tgate follower stability trim --corner sf_cold,sf_hot,fs_cold,fs_hot,ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot,ss_hv_cold,ss_hv_hot,ff_lv_cold --samples 0 -j 8

| Row | Limit | sf_cold | sf_hot | fs_cold | fs_hot | ss_bcs_cold | ss_bcs_hot | ff_wcs_cold | ff_wcs_hot | ss_hv_cold | ss_hv_hot | ff_lv_cold |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| f0_100k_trimmed | ≥ -2 and ≤ 2 % | 0.8944 | 0.7103 | -0.8885 | 0.8991 | -1.142 | 0.6361 | -0.4158 | -0.8384 | 0.8679 | -0.9588 | -0.4985 |
| f0_300k_trimmed | ≥ -2 and ≤ 2 % | 0.9986 | -0.891 | -0.839 | -0.7081 | 0.5784 | 0.02714 | 0.9479 | 0.9029 | -0.1041 | 0.6322 | 0.1079 |
| coarse_span_top | ≥ 300 kHz | 525.2 | 456.3 | 537.5 | 466.6 | 588.5 | 507.9 | 482.8 | 417.5 | 460 | 401.6 | 620.2 |
| coarse_span_bottom | ≤ 100 kHz | 45.15 | 38.97 | 46.42 | 40.01 | 50.96 | 43.82 | 41.47 | 35.7 | 39.17 | 33.96 | 54.19 |
| fine_over_coarse | ≥ 1 | 1.231 | 1.286 | 1.196 | 1.255 | 1.335 | 1.344 | 1.124 | 1.161 | 1.197 | 1.245 | 1.285 |
| q_100k | ≥ 3.2 and ≤ 4.8 | 3.915 | 3.897 | 3.884 | 3.879 | 3.939 | 3.914 | 3.893 | 3.818 | 3.887 | 3.881 | 3.941 |
| q_300k | ≥ 3.2 and ≤ 4.8 | 3.919 | 3.967 | 3.934 | 3.951 | 3.992 | 4.027 | 3.844 | 3.839 | 3.843 | 3.885 | 3.923 |
| gain_100k | ≥ -1 and ≤ 1 dB | -0.236 | -0.2795 | -0.3023 | -0.3216 | -0.1836 | -0.249 | -0.2842 | -0.4613 | -0.2987 | -0.3169 | -0.1772 |
| gain_300k | ≥ -1 and ≤ 1 dB | -0.3151 | -0.2234 | -0.2812 | -0.2597 | -0.1523 | -0.1001 | -0.4868 | -0.5183 | -0.4898 | -0.4116 | -0.2896 |
| follower_phase_margin | ≥ 45 deg | 64.07 | 62.51 | 65.26 | 63.39 | 54.3 | 55.14 | 71.11 | 65.72 | 70.85 | 68.32 | 57.97 |
| ota_dc_gain | ≥ 200 | 424.9 | 294.5 | 409 | 253.6 | 393.1 | 280.2 | 427.3 | 201.1 | 461.6 | 317 | 365 |
| ota_excess_phase_int | ≤ 6 mrad | -0.001538 | 2.732 | -0.4055 | 2.41 | 2.824 | 5.647 | -3.796 | 0.07226 | -2.917 | 0.09976 | 2.183 |
| ota_excess_phase_qtr | ≤ 6 mrad | 0.1105 | 2.864 | -0.2956 | 2.54 | 2.93 | 5.773 | -3.681 | 0.2152 | -2.791 | 0.2488 | 2.28 |
| ota_input_capacitance | ≤ 600 fF | 278.9 | 282.9 | 287.3 | 291.8 | 285.3 | 297.6 | 280.8 | 304.3 | 273.5 | 277.7 | 293.4 |
| ota_hd3 | ≤ 0.4 % | 0.2218 | 0.1619 | 0.2099 | 0.1601 | 0.2662 | 0.2486 | 0.1802 | 0.2113 | 0.203 | 0.1491 | 0.2357 |
| array_switch_rc | ≤ 2 ns | 0.642 | 0.7527 | 0.6253 | 0.7344 | 0.7224 | 0.8283 | 0.6175 | 0.9072 | 0.6213 | 0.7396 | 0.6464 |
| array_leakage_300k | ≤ 0.2 uS | 0.08502 | 0.1 | 0.08302 | 0.09834 | 0.08582 | 0.09876 | 0.09056 | 0.1341 | 0.09061 | 0.1082 | 0.07733 |
| array_leakage_100k | ≤ 0.2 uS | 0.03808 | 0.04478 | 0.03719 | 0.04394 | 0.03829 | 0.04406 | 0.04066 | 0.06001 | 0.04066 | 0.04854 | 0.03451 |
| follower_ugb | ≥ 5 MHz | 9.152 | 7.073 | 9.556 | 7.323 | 8.415 | 6.813 | 9.859 | 6.812 | 8.941 | 6.797 | 9.767 |
| follower_loss | ≥ -0.2 dB | -0.02456 | -0.03249 | -0.02494 | -0.03345 | -0.02253 | -0.03073 | -0.02521 | -0.03591 | -0.02541 | -0.03362 | -0.0243 |
| follower_switch_ron | ≤ 400 ohm | 123.2 | 148.1 | 102.7 | 129.3 | 325.4 | 296.7 | 65.52 | 166.2 | 90.23 | 118.2 | 147.6 |
| follower_current | ≤ 200 uA | 128.7 | 132 | 135.6 | 137.8 | 122.1 | 125.8 | 140.5 | 129.6 | 137.3 | 139.3 | 126.3 |
| tgate_isolation | ≥ 40 dB | 180.5 | 150.2 | 172.6 | 140.7 | 174.4 | 149.4 | 169.4 | 131.1 | 183.3 | 158.4 | 162.2 |
| ota_dc_gain_out_low | ≥ 200 | 421.8 | 232 | 407.8 | **130.5** miss | 397.8 | 257.6 | 417 | **88.9** miss | 451.5 | 280.7 | 368.4 |
| ota_dc_gain_out_high | ≥ 200 | 427.8 | 304.5 | 410.1 | 288.9 | 383.1 | 276.5 | 434.3 | 246.8 | 472.6 | 329.1 | 353.5 |
| ota_saturation_margin | ≥ 50 mV | **13.27** miss | **-49.11** miss | **5.662** miss | **-79.36** miss | **-33.72** miss | **-86.28** miss | **-11.18** miss | **-92.23** miss | **15.53** miss | **-32.24** miss | **-23.83** miss |
| ota_fine_span | ≥ 1.16 | 1.166 | 1.174 | 1.161 | 1.169 | 1.176 | 1.18 | **1.152** miss | **1.157** miss | 1.163 | 1.17 | 1.165 |
| ota_fine_step | ≤ 2.8 % | 2.76 | **2.864** miss | 2.681 | 2.794 | **2.908** miss | **2.983** miss | 2.547 | 2.653 | 2.711 | **2.818** miss | 2.74 |
| dac_saturation_margin | ≥ 50 mV | 186.3 | 112.4 | 153.7 | 74.99 | 83.46 | 111.7 | 132.9 | 53.46 | 202.8 | 128.9 | 135.5 |

Misses:

- ota_dc_gain_out_low at fs_hot: 130.5 against ≥ 200
- ota_dc_gain_out_low at ff_wcs_hot: 88.9 against ≥ 200
- ota_saturation_margin at sf_cold: 13.27 against ≥ 50 mV
- ota_saturation_margin at sf_hot: -49.11 against ≥ 50 mV
- ota_saturation_margin at fs_cold: 5.662 against ≥ 50 mV
- ota_saturation_margin at fs_hot: -79.36 against ≥ 50 mV
- ota_saturation_margin at ss_bcs_cold: -33.72 against ≥ 50 mV
- ota_saturation_margin at ss_bcs_hot: -86.28 against ≥ 50 mV
- ota_saturation_margin at ff_wcs_cold: -11.18 against ≥ 50 mV
- ota_saturation_margin at ff_wcs_hot: -92.23 against ≥ 50 mV
- ota_saturation_margin at ss_hv_cold: 15.53 against ≥ 50 mV
- ota_saturation_margin at ss_hv_hot: -32.24 against ≥ 50 mV
- ota_saturation_margin at ff_lv_cold: -23.83 against ≥ 50 mV
- ota_fine_span at ff_wcs_cold: 1.152 against ≥ 1.16
- ota_fine_span at ff_wcs_hot: 1.157 against ≥ 1.16
- ota_fine_step at sf_hot: 2.864 against ≤ 2.8 %
- ota_fine_step at ss_bcs_cold: 2.908 against ≤ 2.8 %
- ota_fine_step at ss_bcs_hot: 2.983 against ≤ 2.8 %
- ota_fine_step at ss_hv_hot: 2.818 against ≤ 2.8 %

Exit status of each step: all 1 

## Printed figures

    trim sf_cold: coarse_100k=13, fine_100k=3, f0_100k_khz=100.89, f0_100k_err_pct=0.89436, q_100k=3.9146, gain_100k_db=-0.23602, coarse_300k=4, fine_300k=4, f0_300k_khz=303, f0_300k_err_pct=0.99864, q_300k=3.9185, gain_300k_db=-0.31511, f0_top_khz=525.15, f0_bottom_khz=45.151, fine_over_step=1.2314, ac_runs=19
    trim sf_hot: coarse_100k=12, fine_100k=4, f0_100k_khz=100.71, f0_100k_err_pct=0.71034, q_100k=3.8975, gain_100k_db=-0.27955, coarse_300k=3, fine_300k=4, f0_300k_khz=297.33, f0_300k_err_pct=-0.89099, q_300k=3.9674, gain_300k_db=-0.22337, f0_top_khz=456.29, f0_bottom_khz=38.97, fine_over_step=1.2862, ac_runs=19
    trim fs_cold: coarse_100k=14, fine_100k=7, f0_100k_khz=99.112, f0_100k_err_pct=-0.88847, q_100k=3.8836, gain_100k_db=-0.30226, coarse_300k=4, fine_300k=2, f0_300k_khz=297.48, f0_300k_err_pct=-0.83902, q_300k=3.9341, gain_300k_db=-0.28116, f0_top_khz=537.55, f0_bottom_khz=46.421, fine_over_step=1.196, ac_runs=19
    trim fs_hot: coarse_100k=12, fine_100k=3, f0_100k_khz=100.9, f0_100k_err_pct=0.89913, q_100k=3.8786, gain_100k_db=-0.32156, coarse_300k=3, fine_300k=3, f0_300k_khz=297.88, f0_300k_err_pct=-0.70806, q_300k=3.9508, gain_300k_db=-0.25975, f0_top_khz=466.55, f0_bottom_khz=40.006, fine_over_step=1.2553, ac_runs=19
    trim ss_bcs_cold: coarse_100k=14, fine_100k=2, f0_100k_khz=98.858, f0_100k_err_pct=-1.1423, q_100k=3.9386, gain_100k_db=-0.18356, coarse_300k=5, fine_300k=4, f0_300k_khz=301.74, f0_300k_err_pct=0.5784, q_300k=3.992, gain_300k_db=-0.15227, f0_top_khz=588.5, f0_bottom_khz=50.957, fine_over_step=1.3349, ac_runs=20
    trim ss_bcs_hot: coarse_100k=13, fine_100k=4, f0_100k_khz=100.64, f0_100k_err_pct=0.63606, q_100k=3.9139, gain_100k_db=-0.24901, coarse_300k=4, fine_300k=5, f0_300k_khz=300.08, f0_300k_err_pct=0.02714, q_300k=4.0267, gain_300k_db=-0.10013, f0_top_khz=507.91, f0_bottom_khz=43.824, fine_over_step=1.344, ac_runs=22
    trim ff_wcs_cold: coarse_100k=12, fine_100k=1, f0_100k_khz=99.584, f0_100k_err_pct=-0.41575, q_100k=3.893, gain_100k_db=-0.28417, coarse_300k=3, fine_300k=2, f0_300k_khz=302.84, f0_300k_err_pct=0.94785, q_300k=3.8435, gain_300k_db=-0.48676, f0_top_khz=482.76, f0_bottom_khz=41.474, fine_over_step=1.1238, ac_runs=21
    trim ff_wcs_hot: coarse_100k=11, fine_100k=2, f0_100k_khz=99.162, f0_100k_err_pct=-0.83843, q_100k=3.8181, gain_100k_db=-0.4613, coarse_300k=2, fine_300k=3, f0_300k_khz=302.71, f0_300k_err_pct=0.90293, q_300k=3.8394, gain_300k_db=-0.51833, f0_top_khz=417.51, f0_bottom_khz=35.702, fine_over_step=1.1609, ac_runs=22
    trim ss_hv_cold: coarse_100k=12, fine_100k=4, f0_100k_khz=100.87, f0_100k_err_pct=0.86795, q_100k=3.8872, gain_100k_db=-0.29868, coarse_300k=3, fine_300k=4, f0_300k_khz=299.69, f0_300k_err_pct=-0.10408, q_300k=3.8429, gain_300k_db=-0.48981, f0_top_khz=460.04, f0_bottom_khz=39.167, fine_over_step=1.1973, ac_runs=19
    trim ss_hv_hot: coarse_100k=11, fine_100k=4, f0_100k_khz=99.041, f0_100k_err_pct=-0.95875, q_100k=3.8813, gain_100k_db=-0.31695, coarse_300k=2, fine_300k=5, f0_300k_khz=301.9, f0_300k_err_pct=0.63217, q_300k=3.8852, gain_300k_db=-0.41163, f0_top_khz=401.57, f0_bottom_khz=33.959, fine_over_step=1.2445, ac_runs=22
    trim ff_lv_cold: coarse_100k=14, fine_100k=0, f0_100k_khz=99.501, f0_100k_err_pct=-0.49852, q_100k=3.9409, gain_100k_db=-0.17724, coarse_300k=6, fine_300k=7, f0_300k_khz=300.32, f0_300k_err_pct=0.10788, q_300k=3.9234, gain_300k_db=-0.28962, f0_top_khz=620.18, f0_bottom_khz=54.191, fine_over_step=1.2846, ac_runs=26
    stability sf_cold: ugb=9.1524e+06, phase=-115.93, crossing=9.0238e+07, phase_margin_deg=64.074, ugb_mhz=9.1524, margin=-27.511, gain_margin_db=27.511
    stability sf_hot: ugb=7.0733e+06, phase=-117.49, crossing=8.0705e+07, phase_margin_deg=62.514, ugb_mhz=7.0733, margin=-30.189, gain_margin_db=30.189
    stability fs_cold: ugb=9.5559e+06, phase=-114.74, crossing=9.1336e+07, phase_margin_deg=65.263, ugb_mhz=9.5559, margin=-26.855, gain_margin_db=26.855
    stability fs_hot: ugb=7.3234e+06, phase=-116.61, crossing=8.1501e+07, phase_margin_deg=63.386, ugb_mhz=7.3234, margin=-29.625, gain_margin_db=29.625
    stability ss_bcs_cold: ugb=8.4151e+06, phase=-125.7, crossing=9.2617e+07, phase_margin_deg=54.302, ugb_mhz=8.4151, margin=-31.264, gain_margin_db=31.264
    stability ss_bcs_hot: ugb=6.813e+06, phase=-124.86, crossing=8.0539e+07, phase_margin_deg=55.14, ugb_mhz=6.813, margin=-32.833, gain_margin_db=32.833
    stability ff_wcs_cold: ugb=9.8591e+06, phase=-108.89, crossing=8.9285e+07, phase_margin_deg=71.113, ugb_mhz=9.8591, margin=-24.858, gain_margin_db=24.858
    stability ff_wcs_hot: ugb=6.8118e+06, phase=-114.28, crossing=8.0974e+07, phase_margin_deg=65.721, ugb_mhz=6.8118, margin=-29.55, gain_margin_db=29.55
    stability ss_hv_cold: ugb=8.9413e+06, phase=-109.15, crossing=8.9051e+07, phase_margin_deg=70.851, ugb_mhz=8.9413, margin=-26.05, gain_margin_db=26.05
    stability ss_hv_hot: ugb=6.7971e+06, phase=-111.68, crossing=8.0107e+07, phase_margin_deg=68.325, ugb_mhz=6.7971, margin=-28.952, gain_margin_db=28.952
    stability ff_lv_cold: ugb=9.7666e+06, phase=-122.03, crossing=9.1627e+07, phase_margin_deg=57.972, ugb_mhz=9.7666, margin=-28.388, gain_margin_db=28.388
    ota sf_cold: gm_us_int=72.31, a_dc_int=424.94, a_dc_lo_int=421.83, a_dc_hi_int=427.81, phi_mrad_int=-0.0015379, s_sens_int=0.41011, gm_span_int=1.1659, gm_step_max_pct_int=2.76, cin_ff_int=278.86, cout_ff_int=184.16, hd3_pct_int=0.22182, f_noise_int=4.9197, idd_ua_int=13.351, gm_us_qtr=18.077, a_dc_qtr=424.94, a_dc_lo_qtr=421.83, a_dc_hi_qtr=427.81, phi_mrad_qtr=0.1105, s_sens_qtr=0.41012, gm_span_qtr=1.1659, gm_step_max_pct_qtr=2.7598, cin_ff_qtr=69.716, cout_ff_qtr=49.011, hd3_pct_qtr=0.22182, f_noise_qtr=4.9057, idd_ua_qtr=3.3378, margin_mv_int=13.272, margin_mv_qtr=13.272
    ota sf_hot: gm_us_int=62.677, a_dc_int=294.46, a_dc_lo_int=232.04, a_dc_hi_int=304.5, phi_mrad_int=2.7324, s_sens_int=0.43809, gm_span_int=1.1735, gm_step_max_pct_int=2.864, cin_ff_int=282.86, cout_ff_int=186.59, hd3_pct_int=0.16193, f_noise_int=4.8221, idd_ua_int=13.989, gm_us_qtr=15.669, a_dc_qtr=294.45, a_dc_lo_qtr=232.04, a_dc_hi_qtr=304.5, phi_mrad_qtr=2.8638, s_sens_qtr=0.43803, gm_span_qtr=1.1735, gm_step_max_pct_qtr=2.8638, cin_ff_qtr=70.715, cout_ff_qtr=49.641, hd3_pct_qtr=0.16193, f_noise_qtr=4.8091, idd_ua_qtr=3.4974, margin_mv_int=-49.112, margin_mv_qtr=-49.112
    ota fs_cold: gm_us_int=74.135, a_dc_int=409.03, a_dc_lo_int=407.76, a_dc_hi_int=410.14, phi_mrad_int=-0.40553, s_sens_int=0.40322, gm_span_int=1.1608, gm_step_max_pct_int=2.6807, cin_ff_int=287.3, cout_ff_int=184, hd3_pct_int=0.20985, f_noise_int=4.9328, idd_ua_int=13.956, gm_us_qtr=18.534, a_dc_qtr=409.02, a_dc_lo_qtr=407.76, a_dc_hi_qtr=410.13, phi_mrad_qtr=-0.29565, s_sens_qtr=0.40321, gm_span_qtr=1.1608, gm_step_max_pct_qtr=2.6805, cin_ff_qtr=71.824, cout_ff_qtr=48.968, hd3_pct_qtr=0.20985, f_noise_qtr=4.9185, idd_ua_qtr=3.4889, margin_mv_int=5.6622, margin_mv_qtr=5.6622
    ota fs_hot: gm_us_int=64.191, a_dc_int=253.62, a_dc_lo_int=130.49, a_dc_hi_int=288.91, phi_mrad_int=2.4099, s_sens_int=0.43146, gm_span_int=1.1689, gm_step_max_pct_int=2.7944, cin_ff_int=291.83, cout_ff_int=189.18, hd3_pct_int=0.16012, f_noise_int=4.8178, idd_ua_int=14.53, gm_us_qtr=16.048, a_dc_qtr=253.62, a_dc_lo_qtr=130.49, a_dc_hi_qtr=288.9, phi_mrad_qtr=2.5398, s_sens_qtr=0.43149, gm_span_qtr=1.1689, gm_step_max_pct_qtr=2.7946, cin_ff_qtr=72.957, cout_ff_qtr=50.29, hd3_pct_qtr=0.16012, f_noise_qtr=4.8045, idd_ua_qtr=3.6324, margin_mv_int=-79.357, margin_mv_qtr=-79.357
    ota ss_bcs_cold: gm_us_int=73.949, a_dc_int=393.06, a_dc_lo_int=397.77, a_dc_hi_int=383.14, phi_mrad_int=2.8241, s_sens_int=0.42997, gm_span_int=1.1757, gm_step_max_pct_int=2.9077, cin_ff_int=285.27, cout_ff_int=184.49, hd3_pct_int=0.26616, f_noise_int=4.9258, idd_ua_int=12.922, gm_us_qtr=18.487, a_dc_qtr=393.06, a_dc_lo_qtr=397.76, a_dc_hi_qtr=383.14, phi_mrad_qtr=2.9296, s_sens_qtr=0.42994, gm_span_qtr=1.1757, gm_step_max_pct_qtr=2.9076, cin_ff_qtr=71.316, cout_ff_qtr=48.789, hd3_pct_qtr=0.26616, f_noise_qtr=4.9116, idd_ua_qtr=3.2305, margin_mv_int=-33.719, margin_mv_qtr=-33.719
    ota ss_bcs_hot: gm_us_int=63.759, a_dc_int=280.23, a_dc_lo_int=257.57, a_dc_hi_int=276.5, phi_mrad_int=5.6469, s_sens_int=0.44914, gm_span_int=1.1795, gm_step_max_pct_int=2.9829, cin_ff_int=297.55, cout_ff_int=186.86, hd3_pct_int=0.24857, f_noise_int=4.8479, idd_ua_int=13.589, gm_us_qtr=15.94, a_dc_qtr=280.23, a_dc_lo_qtr=257.57, a_dc_hi_qtr=276.5, phi_mrad_qtr=5.7731, s_sens_qtr=0.44915, gm_span_qtr=1.1795, gm_step_max_pct_qtr=2.9832, cin_ff_qtr=74.388, cout_ff_qtr=49.403, hd3_pct_qtr=0.24857, f_noise_qtr=4.8345, idd_ua_qtr=3.3972, margin_mv_int=-86.285, margin_mv_qtr=-86.285
    ota ff_wcs_cold: gm_us_int=72.424, a_dc_int=427.28, a_dc_lo_int=416.99, a_dc_hi_int=434.3, phi_mrad_int=-3.7959, s_sens_int=0.38461, gm_span_int=1.152, gm_step_max_pct_int=2.5466, cin_ff_int=280.81, cout_ff_int=183.67, hd3_pct_int=0.18023, f_noise_int=4.9438, idd_ua_int=14.377, gm_us_qtr=18.106, a_dc_qtr=427.27, a_dc_lo_qtr=416.98, a_dc_hi_qtr=434.29, phi_mrad_qtr=-3.6815, s_sens_qtr=0.3846, gm_span_qtr=1.152, gm_step_max_pct_qtr=2.5466, cin_ff_qtr=70.204, cout_ff_qtr=49.19, hd3_pct_qtr=0.18022, f_noise_qtr=4.9295, idd_ua_qtr=3.5943, margin_mv_int=-11.18, margin_mv_qtr=-11.18
    ota ff_wcs_hot: gm_us_int=62.582, a_dc_int=201.1, a_dc_lo_int=88.904, a_dc_hi_int=246.84, phi_mrad_int=0.072261, s_sens_int=0.4041, gm_span_int=1.1569, gm_step_max_pct_int=2.6527, cin_ff_int=304.34, cout_ff_int=197.23, hd3_pct_int=0.2113, f_noise_int=4.7904, idd_ua_int=14.794, gm_us_qtr=15.646, a_dc_qtr=201.1, a_dc_lo_qtr=88.904, a_dc_hi_qtr=246.83, phi_mrad_qtr=0.21517, s_sens_qtr=0.40407, gm_span_qtr=1.1569, gm_step_max_pct_qtr=2.6528, cin_ff_qtr=76.085, cout_ff_qtr=52.623, hd3_pct_qtr=0.2113, f_noise_qtr=4.7763, idd_ua_qtr=3.6984, margin_mv_int=-92.23, margin_mv_qtr=-92.23
    ota ss_hv_cold: gm_us_int=68.781, a_dc_int=461.56, a_dc_lo_int=451.48, a_dc_hi_int=472.56, phi_mrad_int=-2.9166, s_sens_int=0.39936, gm_span_int=1.1626, gm_step_max_pct_int=2.7114, cin_ff_int=273.49, cout_ff_int=185.37, hd3_pct_int=0.20297, f_noise_int=4.9984, idd_ua_int=13.064, gm_us_qtr=17.195, a_dc_qtr=461.55, a_dc_lo_qtr=451.47, a_dc_hi_qtr=472.55, phi_mrad_qtr=-2.7908, s_sens_qtr=0.39931, gm_span_qtr=1.1626, gm_step_max_pct_qtr=2.7111, cin_ff_qtr=68.372, cout_ff_qtr=49.624, hd3_pct_qtr=0.20297, f_noise_qtr=4.9848, idd_ua_qtr=3.266, margin_mv_int=15.533, margin_mv_qtr=15.533
    ota ss_hv_hot: gm_us_int=59.892, a_dc_int=316.98, a_dc_lo_int=280.66, a_dc_hi_int=329.12, phi_mrad_int=0.099756, s_sens_int=0.42766, gm_span_int=1.1703, gm_step_max_pct_int=2.8183, cin_ff_int=277.7, cout_ff_int=187.82, hd3_pct_int=0.1491, f_noise_int=4.8737, idd_ua_int=13.73, gm_us_qtr=14.973, a_dc_qtr=316.98, a_dc_lo_qtr=280.65, a_dc_hi_qtr=329.12, phi_mrad_qtr=0.24883, s_sens_qtr=0.42767, gm_span_qtr=1.1703, gm_step_max_pct_qtr=2.8181, cin_ff_qtr=69.426, cout_ff_qtr=50.258, hd3_pct_qtr=0.1491, f_noise_qtr=4.861, idd_ua_qtr=3.4326, margin_mv_int=-32.239, margin_mv_qtr=-32.239
    ota ff_lv_cold: gm_us_int=78.194, a_dc_int=364.96, a_dc_lo_int=368.44, a_dc_hi_int=353.52, phi_mrad_int=2.1832, s_sens_int=0.41567, gm_span_int=1.1648, gm_step_max_pct_int=2.7404, cin_ff_int=293.38, cout_ff_int=183.14, hd3_pct_int=0.23575, f_noise_int=4.8465, idd_ua_int=14.23, gm_us_qtr=19.548, a_dc_qtr=364.96, a_dc_lo_qtr=368.44, a_dc_hi_qtr=353.52, phi_mrad_qtr=2.2799, s_sens_qtr=0.41569, gm_span_qtr=1.1648, gm_step_max_pct_qtr=2.7404, cin_ff_qtr=73.345, cout_ff_qtr=48.443, hd3_pct_qtr=0.23575, f_noise_qtr=4.8318, idd_ua_qtr=3.5575, margin_mv_int=-23.831, margin_mv_qtr=-23.831
    array sf_cold: off_share_inc1=0.017805, off_share_inc2=0.011112, off_share_inc3=0.019035, off_share_inc4=0.012846, off_share_inc5=0.010416, off_share_inc6=0.0097063, off_share_inc7=0.010094, off_share_inc8=0.010055, off_share_inc9=0.010813, off_share_inc10=0.012526, off_share_inc11=0.010551, off_share_inc12=0.0085084, off_share_inc13=0.010748, off_share_inc14=0.0093628, off_share_inc15=0.0090806, off_share_inc16=0.0094203, off_share_inc17=0.0086347, off_share_inc18=0.0084696, off_share_inc19=0.0092153, c_pf_s0=22.128, c_pf_s1=25.095, rc_ns_inc1=0.64197, c_pf_s2=28.568, rc_ns_inc2=0.62818, c_pf_s3=32.483, rc_ns_inc3=0.62344, c_pf_s4=36.921, rc_ns_inc4=0.6339, c_pf_s5=41.854, rc_ns_inc5=0.62444 and 34 more
    array sf_hot: off_share_inc1=0.017792, off_share_inc2=0.0111, off_share_inc3=0.019021, off_share_inc4=0.012829, off_share_inc5=0.010399, off_share_inc6=0.0096901, off_share_inc7=0.010079, off_share_inc8=0.01004, off_share_inc9=0.010797, off_share_inc10=0.012509, off_share_inc11=0.010534, off_share_inc12=0.0084923, off_share_inc13=0.01073, off_share_inc14=0.0093461, off_share_inc15=0.0090631, off_share_inc16=0.0094033, off_share_inc17=0.0086171, off_share_inc18=0.008452, off_share_inc19=0.0091979, c_pf_s0=22.131, c_pf_s1=25.099, rc_ns_inc1=0.7527, c_pf_s2=28.573, rc_ns_inc2=0.73742, c_pf_s3=32.489, rc_ns_inc3=0.73268, c_pf_s4=36.929, rc_ns_inc4=0.7432, c_pf_s5=41.863, rc_ns_inc5=0.73277 and 34 more
    array fs_cold: off_share_inc1=0.017757, off_share_inc2=0.011063, off_share_inc3=0.018987, off_share_inc4=0.012816, off_share_inc5=0.010385, off_share_inc6=0.0096759, off_share_inc7=0.01006, off_share_inc8=0.01002, off_share_inc9=0.010778, off_share_inc10=0.0125, off_share_inc11=0.010525, off_share_inc12=0.0084779, off_share_inc13=0.010723, off_share_inc14=0.0093348, off_share_inc15=0.0090566, off_share_inc16=0.0093938, off_share_inc17=0.0086112, off_share_inc18=0.0084465, off_share_inc19=0.0091904, c_pf_s0=22.122, c_pf_s1=25.089, rc_ns_inc1=0.62527, c_pf_s2=28.563, rc_ns_inc2=0.61281, c_pf_s3=32.477, rc_ns_inc3=0.6091, c_pf_s4=36.916, rc_ns_inc4=0.61736, c_pf_s5=41.849, rc_ns_inc5=0.60892 and 34 more
    array fs_hot: off_share_inc1=0.017736, off_share_inc2=0.011043, off_share_inc3=0.018965, off_share_inc4=0.012793, off_share_inc5=0.010363, off_share_inc6=0.0096539, off_share_inc7=0.010038, off_share_inc8=0.0099989, off_share_inc9=0.010756, off_share_inc10=0.012477, off_share_inc11=0.010502, off_share_inc12=0.0084561, off_share_inc13=0.0107, off_share_inc14=0.0093126, off_share_inc15=0.009034, off_share_inc16=0.0093714, off_share_inc17=0.0085886, off_share_inc18=0.0084239, off_share_inc19=0.0091678, c_pf_s0=22.124, c_pf_s1=25.092, rc_ns_inc1=0.73445, c_pf_s2=28.567, rc_ns_inc2=0.72055, c_pf_s3=32.483, rc_ns_inc3=0.71685, c_pf_s4=36.923, rc_ns_inc4=0.72518, c_pf_s5=41.857, rc_ns_inc5=0.71575 and 34 more
    array ss_bcs_cold: off_share_inc1=0.019723, off_share_inc2=0.012348, off_share_inc3=0.021083, off_share_inc4=0.014235, off_share_inc5=0.011564, off_share_inc6=0.010782, off_share_inc7=0.011212, off_share_inc8=0.011169, off_share_inc9=0.01201, off_share_inc10=0.0139, off_share_inc11=0.01171, off_share_inc12=0.0094574, off_share_inc13=0.011928, off_share_inc14=0.010399, off_share_inc15=0.010084, off_share_inc16=0.010462, off_share_inc17=0.009591, off_share_inc18=0.0094084, off_share_inc19=0.010234, c_pf_s0=20.185, c_pf_s1=22.86, rc_ns_inc1=0.72243, c_pf_s2=25.993, rc_ns_inc2=0.70405, c_pf_s3=29.519, rc_ns_inc3=0.69717, c_pf_s4=33.52, rc_ns_inc4=0.71244, c_pf_s5=37.967, rc_ns_inc5=0.69999 and 34 more
    array ss_bcs_hot: off_share_inc1=0.019719, off_share_inc2=0.012345, off_share_inc3=0.021077, off_share_inc4=0.014225, off_share_inc5=0.011553, off_share_inc6=0.010772, off_share_inc7=0.011204, off_share_inc8=0.01116, off_share_inc9=0.012001, off_share_inc10=0.013887, off_share_inc11=0.011697, off_share_inc12=0.0094471, off_share_inc13=0.011915, off_share_inc14=0.010387, off_share_inc15=0.010072, off_share_inc16=0.01045, off_share_inc17=0.0095779, off_share_inc18=0.0093954, off_share_inc19=0.010221, c_pf_s0=20.189, c_pf_s1=22.865, rc_ns_inc1=0.82834, c_pf_s2=25.999, rc_ns_inc2=0.80872, c_pf_s3=29.526, rc_ns_inc3=0.8021, c_pf_s4=33.528, rc_ns_inc4=0.81684, c_pf_s5=37.976, rc_ns_inc5=0.80359 and 34 more
    array ff_wcs_cold: off_share_inc1=0.016184, off_share_inc2=0.010056, off_share_inc3=0.017306, off_share_inc4=0.011677, off_share_inc5=0.0094482, off_share_inc6=0.0087989, off_share_inc7=0.0091483, off_share_inc8=0.0091128, off_share_inc9=0.0098014, off_share_inc10=0.011377, off_share_inc11=0.0095787, off_share_inc12=0.0077057, off_share_inc13=0.0097584, off_share_inc14=0.0084901, off_share_inc15=0.0082381, off_share_inc16=0.0085443, off_share_inc17=0.0078317, off_share_inc18=0.0076814, off_share_inc19=0.0083599, c_pf_s0=24.065, c_pf_s1=27.324, rc_ns_inc1=0.61747, c_pf_s2=31.138, rc_ns_inc2=0.60698, c_pf_s3=35.441, rc_ns_inc3=0.60429, c_pf_s4=40.317, rc_ns_inc4=0.61034, c_pf_s5=45.736, rc_ns_inc5=0.60317 and 34 more
    array ff_wcs_hot: off_share_inc1=0.016164, off_share_inc2=0.010039, off_share_inc3=0.017287, off_share_inc4=0.011657, off_share_inc5=0.0094283, off_share_inc6=0.0087792, off_share_inc7=0.0091291, off_share_inc8=0.0090936, off_share_inc9=0.009782, off_share_inc10=0.011356, off_share_inc11=0.0095584, off_share_inc12=0.0076862, off_share_inc13=0.0097379, off_share_inc14=0.0084702, off_share_inc15=0.0082178, off_share_inc16=0.0085242, off_share_inc17=0.0078114, off_share_inc18=0.0076611, off_share_inc19=0.0083396, c_pf_s0=24.068, c_pf_s1=27.328, rc_ns_inc1=0.90724, c_pf_s2=31.143, rc_ns_inc2=0.89055, c_pf_s3=35.448, rc_ns_inc3=0.88551, c_pf_s4=40.325, rc_ns_inc4=0.89675, c_pf_s5=45.746, rc_ns_inc5=0.8853 and 34 more
    array ss_hv_cold: off_share_inc1=0.016269, off_share_inc2=0.010144, off_share_inc3=0.017393, off_share_inc4=0.01173, off_share_inc5=0.0095017, off_share_inc6=0.0088529, off_share_inc7=0.0092102, off_share_inc8=0.009175, off_share_inc9=0.009864, off_share_inc10=0.011424, off_share_inc11=0.0096259, off_share_inc12=0.00776, off_share_inc13=0.0098025, off_share_inc14=0.0085398, off_share_inc15=0.0082807, off_share_inc16=0.0085914, off_share_inc17=0.0078734, off_share_inc18=0.0077223, off_share_inc19=0.0084042, c_pf_s0=24.076, c_pf_s1=27.335, rc_ns_inc1=0.62134, c_pf_s2=31.149, rc_ns_inc2=0.60906, c_pf_s3=35.452, rc_ns_inc3=0.60489, c_pf_s4=40.328, rc_ns_inc4=0.61416, c_pf_s5=45.746, rc_ns_inc5=0.60571 and 34 more
    array ss_hv_hot: off_share_inc1=0.016266, off_share_inc2=0.010142, off_share_inc3=0.017388, off_share_inc4=0.011722, off_share_inc5=0.0094937, off_share_inc6=0.0088446, off_share_inc7=0.0092041, off_share_inc8=0.0091684, off_share_inc9=0.0098565, off_share_inc10=0.011414, off_share_inc11=0.0096157, off_share_inc12=0.0077517, off_share_inc13=0.0097921, off_share_inc14=0.0085308, off_share_inc15=0.0082704, off_share_inc16=0.0085819, off_share_inc17=0.0078628, off_share_inc18=0.0077118, off_share_inc19=0.0083938, c_pf_s0=24.081, c_pf_s1=27.341, rc_ns_inc1=0.73956, c_pf_s2=31.156, rc_ns_inc2=0.72561, c_pf_s3=35.46, rc_ns_inc3=0.72127, c_pf_s4=40.338, rc_ns_inc4=0.73101, c_pf_s5=45.758, rc_ns_inc5=0.7214 and 34 more
    array ff_lv_cold: off_share_inc1=0.019619, off_share_inc2=0.012242, off_share_inc3=0.020978, off_share_inc4=0.01417, off_share_inc5=0.011498, off_share_inc6=0.010716, off_share_inc7=0.011136, off_share_inc8=0.011092, off_share_inc9=0.011933, off_share_inc10=0.013842, off_share_inc11=0.011652, off_share_inc12=0.0093908, off_share_inc13=0.011874, off_share_inc14=0.010338, off_share_inc15=0.010032, off_share_inc16=0.010404, off_share_inc17=0.0095397, off_share_inc18=0.009358, off_share_inc19=0.010179, c_pf_s0=20.173, c_pf_s1=22.849, rc_ns_inc1=0.64637, c_pf_s2=25.983, rc_ns_inc2=0.63244, c_pf_s3=29.509, rc_ns_inc3=0.62844, c_pf_s4=33.51, rc_ns_inc4=0.63738, c_pf_s5=37.957, rc_ns_inc5=0.62805 and 34 more
    follower sf_cold: idd_on=-0.00012873, idd_off=-1.4726e-10, out_dc=0.5979, bus_leak=-7.9548e-12, idd_on_ua=128.73, idd_off_na=0.14726, out_dc_v=0.5979, bus_leak_off_na=-0.0079548, gain=-0.024518, drive=3.8229e-05, ugb=9.1524e+06, gain_db_300k=-0.024556, ugb_mhz=9.1524, leak=9.3132e-06, source=0.93543..1, iso_in_to_out_db=100.62, iso_db=100.04..100.62, iso_out_to_in_db=100.04, ron_ohm=123.17
    follower sf_hot: idd_on=-0.000132, idd_off=-3.1389e-09, out_dc=0.59713, bus_leak=-8.3309e-11, idd_on_ua=132, idd_off_na=3.1389, out_dc_v=0.59713, bus_leak_off_na=-0.083309, gain=-0.032441, drive=4.69e-05, ugb=7.0733e+06, gain_db_300k=-0.032488, ugb_mhz=7.0733, leak=9.0956e-06..9.0956e-06, source=0.93543..1, iso_in_to_out_db=100.82, iso_db=100.24..100.82, iso_out_to_in_db=100.24, ron_ohm=148.07
    follower fs_cold: idd_on=-0.00013561, idd_off=-5.8519e-11, out_dc=0.59807, bus_leak=1.9949e-12, idd_on_ua=135.61, idd_off_na=0.058519, out_dc_v=0.59807, bus_leak_off_na=0.0019949, gain=-0.024906, drive=3.9316e-05, ugb=9.5559e+06, gain_db_300k=-0.024945, ugb_mhz=9.5559, leak=9.8744e-06..9.8744e-06, source=0.93543..1, iso_in_to_out_db=100.11, iso_db=99.53..100.11, iso_out_to_in_db=99.53, ron_ohm=102.73
    follower fs_hot: idd_on=-0.00013775, idd_off=-1.4793e-09, out_dc=0.59731, bus_leak=3.7058e-09, idd_on_ua=137.75, idd_off_na=1.4793, out_dc_v=0.59731, bus_leak_off_na=3.7058, gain=-0.033399, drive=4.8322e-05, ugb=7.3234e+06, gain_db_300k=-0.033447, ugb_mhz=7.3234, leak=1.0266e-05..1.0269e-05, source=0.93539..1, iso_in_to_out_db=99.77, iso_db=99.192..99.77, iso_out_to_in_db=99.192, ron_ohm=129.3
    follower ss_bcs_cold: idd_on=-0.00012214, idd_off=-2.4322e-11, out_dc=0.59778, bus_leak=-1.7156e-12, idd_on_ua=122.14, idd_off_na=0.024322, out_dc_v=0.59778, bus_leak_off_na=-0.0017156, gain=-0.022493, drive=3.7999e-05, ugb=8.4151e+06, gain_db_300k=-0.022531, ugb_mhz=8.4151, leak=9.3142e-06, source=0.93543..1, iso_in_to_out_db=100.62, iso_db=100.04..100.62, iso_out_to_in_db=100.04, ron_ohm=325.37
    follower ss_bcs_hot: idd_on=-0.00012583, idd_off=-6.2349e-10, out_dc=0.597, bus_leak=-4.9955e-11, idd_on_ua=125.83, idd_off_na=0.62349, out_dc_v=0.597, bus_leak_off_na=-0.049955, gain=-0.030686, drive=4.6279e-05, ugb=6.813e+06, gain_db_300k=-0.030732, ugb_mhz=6.813, leak=9.0896e-06..9.0896e-06, source=0.93543..1, iso_in_to_out_db=100.83, iso_db=100.25..100.83, iso_out_to_in_db=100.25, ron_ohm=296.74
    follower ff_wcs_cold: idd_on=-0.00014046, idd_off=-3.6772e-10, out_dc=0.59819, bus_leak=-9.8942e-12, idd_on_ua=140.46, idd_off_na=0.36772, out_dc_v=0.59819, bus_leak_off_na=-0.0098942, gain=-0.025173, drive=3.9544e-05, ugb=9.8591e+06, gain_db_300k=-0.025212, ugb_mhz=9.8591, leak=9.8893e-06..9.8893e-06, source=0.93544..1, iso_in_to_out_db=100.1, iso_db=99.517..100.1, iso_out_to_in_db=99.517, ron_ohm=65.523
    follower ff_wcs_hot: idd_on=-0.0001296, idd_off=-6.5547e-09, out_dc=0.59704, bus_leak=9.1754e-09, idd_on_ua=129.6, idd_off_na=6.5547, out_dc_v=0.59704, bus_leak_off_na=9.1754, gain=-0.035853, drive=5.3812e-05, ugb=6.8118e+06, gain_db_300k=-0.035907, ugb_mhz=6.8118, leak=1.2303e-05..1.232e-05, source=0.93537..1, iso_in_to_out_db=98.188, iso_db=97.62..98.188, iso_out_to_in_db=97.619, ron_ohm=166.21
    follower ss_hv_cold: idd_on=-0.00013729, idd_off=-4.1897e-11, out_dc=0.59806, bus_leak=-2.4871e-12, idd_on_ua=137.29, idd_off_na=0.041897, out_dc_v=0.59806, bus_leak_off_na=-0.0024871, gain=-0.025369, drive=4.0854e-05, ugb=8.9413e+06, gain_db_300k=-0.02541, ugb_mhz=8.9413, leak=8.8003e-06, source=0.93543..1, iso_in_to_out_db=101.11, iso_db=100.53..101.11, iso_out_to_in_db=100.53, ron_ohm=90.226
    follower ss_hv_hot: idd_on=-0.00013935, idd_off=-7.3676e-10, out_dc=0.59736, bus_leak=-7.3935e-11, idd_on_ua=139.35, idd_off_na=0.73676, out_dc_v=0.59736, bus_leak_off_na=-0.073935, gain=-0.03357, drive=5.0268e-05, ugb=6.7971e+06, gain_db_300k=-0.033621, ugb_mhz=6.7971, leak=8.5873e-06..8.5873e-06, source=0.93543..1, iso_in_to_out_db=101.32, iso_db=100.74..101.32, iso_out_to_in_db=100.74, ron_ohm=118.25
    follower ff_lv_cold: idd_on=-0.00012629, idd_off=-2.2869e-10, out_dc=0.59791, bus_leak=2.9133e-13, idd_on_ua=126.29, idd_off_na=0.22869, out_dc_v=0.59791, bus_leak_off_na=0.00029133, gain=-0.024268, drive=3.6496e-05, ugb=9.7666e+06, gain_db_300k=-0.024304, ugb_mhz=9.7666, leak=1.0475e-05..1.0475e-05, source=0.93543..1, iso_in_to_out_db=99.597, iso_db=99.017..99.597, iso_out_to_in_db=99.017, ron_ohm=147.63
    tgate sf_cold: ron_kohm=2.5673, leak=7.8929e-10..9.4314e-10, drive=1, iso_vss_db=180.51, bus_vss_leak_na=0.10303, iso_vref_db=182.06, bus_vref_leak_na=0.0013427, iso_vdd_db=182.02, bus_vdd_leak_na=-0.011667, through=7.3855e-10, source=1, iso_a_to_b_db=182.63
    tgate sf_hot: ron_kohm=2.9002, leak=8.7055e-10..3.105e-08, drive=1, iso_vss_db=150.16, bus_vss_leak_na=6.4489, iso_vref_db=181.2, bus_vref_leak_na=0.016068, iso_vdd_db=168.4, bus_vdd_leak_na=-0.78887, through=8.1458e-10, source=1, iso_a_to_b_db=181.78
    tgate fs_cold: ron_kohm=2.1911, leak=6.7026e-10..2.3484e-09, drive=1, iso_vss_db=172.59, bus_vss_leak_na=0.56788, iso_vref_db=183.46, bus_vref_leak_na=-0.00017282, iso_vdd_db=183.47, bus_vdd_leak_na=-0.0080525, through=6.2804e-10, source=1, iso_a_to_b_db=184.04
    tgate fs_hot: ron_kohm=2.6158, leak=7.5731e-10..9.2611e-08, drive=1, iso_vss_db=140.67, bus_vss_leak_na=24.193, iso_vref_db=182.41, bus_vref_leak_na=0.012059, iso_vdd_db=179.34, bus_vdd_leak_na=-0.21395, through=7.0862e-10, source=1, iso_a_to_b_db=182.99
    tgate ss_bcs_cold: ron_kohm=7.1524, leak=1.7975e-09..1.9161e-09, drive=1, iso_vss_db=174.35, bus_vss_leak_na=0.037536, iso_vref_db=174.91, bus_vref_leak_na=7.932e-05, iso_vdd_db=174.91, bus_vdd_leak_na=-0.0011668, through=1.682e-09, source=1, iso_a_to_b_db=175.48
    tgate ss_bcs_hot: ron_kohm=5.9183, leak=1.452e-09..3.3896e-08, drive=1, iso_vss_db=149.4, bus_vss_leak_na=3.1416, iso_vref_db=176.76, bus_vref_leak_na=0.0098934, iso_vdd_db=174.92, bus_vdd_leak_na=-0.099586, through=1.3586e-09, source=1, iso_a_to_b_db=177.34
    tgate ff_wcs_cold: ron_kohm=1.3423, leak=5.7324e-10..3.3985e-09, drive=1, iso_vss_db=169.37, bus_vss_leak_na=1.2863, iso_vref_db=184.83, bus_vref_leak_na=0.002661, iso_vdd_db=184.77, bus_vdd_leak_na=-0.043261, through=5.3639e-10, source=1, iso_a_to_b_db=185.41
    tgate ff_wcs_hot: ron_kohm=3.0911, leak=1.15e-09..2.7934e-07, drive=1, iso_vss_db=131.08, bus_vss_leak_na=44.803, iso_vref_db=178.79, bus_vref_leak_na=0.01281, iso_vdd_db=160.51, bus_vdd_leak_na=-1.5378, through=1.0761e-09, source=1, iso_a_to_b_db=179.36
    tgate ss_hv_cold: ron_kohm=1.9668, leak=6.6985e-10..6.8618e-10, drive=1, iso_vss_db=183.27, bus_vss_leak_na=0.03885, iso_vref_db=183.48, bus_vref_leak_na=0.00021473, iso_vdd_db=183.48, bus_vdd_leak_na=-0.0020224, through=6.2678e-10, source=1, iso_a_to_b_db=184.06
    tgate ss_hv_hot: ron_kohm=2.4587, leak=7.788e-10..1.2027e-08, drive=1, iso_vss_db=158.4, bus_vss_leak_na=3.1527, iso_vref_db=182.17, bus_vref_leak_na=0.014817, iso_vdd_db=181.23, bus_vdd_leak_na=-0.10381, through=7.2873e-10, source=1, iso_a_to_b_db=182.75
    tgate ff_lv_cold: ron_kohm=2.9144, leak=8.3001e-10..7.7405e-09, drive=1, iso_vss_db=162.22, bus_vss_leak_na=1.2797, iso_vref_db=181.62, bus_vref_leak_na=0.00092829, iso_vdd_db=181.48, bus_vdd_leak_na=-0.032349, through=7.7665e-10, source=1, iso_a_to_b_db=182.2
    dac sf_cold: i_code0=1.2992, i_code1=1.3854, i_code2=1.4716, i_code3=1.5579, i_code4=1.6441, i_code5=1.7304, i_code6=1.8168, i_code7=1.9031, span=1.4649, step_max_pct=6.6356, step_min_pct=4.7534, idd_ua=11.483, v_iref=0.66582, i_vbn_code4=3.578, tail_error_pct=-6.05, margin_mv=186.29
    dac sf_hot: i_code0=1.3416, i_code1=1.4291, i_code2=1.5166, i_code3=1.604, i_code4=1.6914, i_code5=1.7786, i_code6=1.8659, i_code7=1.953, span=1.4558, step_max_pct=6.5223, step_min_pct=4.6698, idd_ua=11.495, v_iref=0.58317, i_vbn_code4=3.5796, tail_error_pct=-3.3497, margin_mv=112.4
    dac fs_cold: i_code0=1.3321, i_code1=1.4198, i_code2=1.5074, i_code3=1.595, i_code4=1.6826, i_code5=1.7703, i_code6=1.8579, i_code7=1.9455, span=1.4605, step_max_pct=6.5797, step_min_pct=4.7156, idd_ua=11.49, v_iref=0.59076, i_vbn_code4=3.5799, tail_error_pct=-3.8488, margin_mv=153.73
    dac fs_hot: i_code0=1.3726, i_code1=1.4614, i_code2=1.5502, i_code3=1.6389, i_code4=1.7274, i_code5=1.8159, i_code6=1.9043, i_code7=1.9926, span=1.4518, step_max_pct=6.4735, step_min_pct=4.637, idd_ua=11.502, v_iref=0.50767, i_vbn_code4=3.5817, tail_error_pct=-1.2883, margin_mv=74.99
    dac ss_bcs_cold: i_code0=1.2741, i_code1=1.359, i_code2=1.444, i_code3=1.529, i_code4=1.614, i_code5=1.699, i_code6=1.7841, i_code7=1.8693, span=1.4671, step_max_pct=6.6632, step_min_pct=4.772, idd_ua=11.447, v_iref=0.7037, i_vbn_code4=3.5526, tail_error_pct=-7.7726, margin_mv=83.459
    dac ss_bcs_hot: i_code0=1.3183, i_code1=1.4047, i_code2=1.491, i_code3=1.5773, i_code4=1.6635, i_code5=1.7497, i_code6=1.8358, i_code7=1.9219, span=1.4579, step_max_pct=6.5513, step_min_pct=4.689, idd_ua=11.461, v_iref=0.62121, i_vbn_code4=3.5569, tail_error_pct=-4.9414, margin_mv=111.66
    dac ff_wcs_cold: i_code0=1.3572, i_code1=1.4461, i_code2=1.5351, i_code3=1.624, i_code4=1.7129, i_code5=1.8018, i_code6=1.8906, i_code7=1.9795, span=1.4586, step_max_pct=6.5564, step_min_pct=4.6995, idd_ua=11.524, v_iref=0.55372, i_vbn_code4=3.6039, tail_error_pct=-2.1202, margin_mv=132.86
    dac ff_wcs_hot: i_code0=1.3887, i_code1=1.4782, i_code2=1.5677, i_code3=1.6569, i_code4=1.7463, i_code5=1.8354, i_code6=1.9244, i_code7=2.0133, span=1.4497, step_max_pct=6.4429, step_min_pct=4.6169, idd_ua=11.494, v_iref=0.47008, i_vbn_code4=3.5839, tail_error_pct=-0.21083, margin_mv=53.463
    dac ss_hv_cold: i_code0=1.2843, i_code1=1.37, i_code2=1.4558, i_code3=1.5415, i_code4=1.6274, i_code5=1.7132, i_code6=1.7992, i_code7=1.8852, span=1.4678, step_max_pct=6.6716, step_min_pct=4.7785, idd_ua=11.491, v_iref=0.704, i_vbn_code4=3.582, tail_error_pct=-7.0077, margin_mv=202.78
    dac ss_hv_hot: i_code0=1.3276, i_code1=1.4146, i_code2=1.5017, i_code3=1.5887, i_code4=1.6757, i_code5=1.7626, i_code6=1.8495, i_code7=1.9363, span=1.4586, step_max_pct=6.5595, step_min_pct=4.6952, idd_ua=11.503, v_iref=0.6216, i_vbn_code4=3.5833, tail_error_pct=-4.2477, margin_mv=128.87
    dac ff_lv_cold: i_code0=1.3469, i_code1=1.4351, i_code2=1.5233, i_code3=1.6114, i_code4=1.6995, i_code5=1.7875, i_code6=1.8756, i_code7=1.9636, span=1.4578, step_max_pct=6.5475, step_min_pct=4.6925, idd_ua=11.481, v_iref=0.55342, i_vbn_code4=3.5751, tail_error_pct=-2.8879, margin_mv=135.54
    row f0_100k_trimmed, met on the schematic: -1.14227 % (at least -2, at most 2) at ss_bcs_cold; 11 values from -1.1423 to 0.89913
    row f0_300k_trimmed, met on the schematic: 0.998639 % (at least -2, at most 2) at sf_cold; 11 values from -0.89099 to 0.99864
    row coarse_span_top, met on the schematic: 401.573 kHz (at least 300) at ss_hv_hot; 11 values from 401.57 to 620.18
    row coarse_span_bottom, met on the schematic: 54.1909 kHz (at most 100) at ff_lv_cold; 11 values from 33.959 to 54.191
    row fine_over_coarse, met on the schematic: 1.12378 (at least 1) at ff_wcs_cold; 11 values from 1.1238 to 1.344
    row q_100k, met on the schematic: 3.81814 (at least 3.2, at most 4.8) at ff_wcs_hot; 11 values from 3.8181 to 3.9409
    row q_300k, met on the schematic: 3.83938 (at least 3.2, at most 4.8) at ff_wcs_hot; 11 values from 3.8394 to 4.0267
    row gain_100k, met on the schematic: -0.461299 dB (at least -1, at most 1) at ff_wcs_hot; 11 values from -0.4613 to -0.17724
    row gain_300k, met on the schematic: -0.518332 dB (at least -1, at most 1) at ff_wcs_hot; 11 values from -0.51833 to -0.10013
    row follower_phase_margin, met on the schematic: 54.3017 deg (at least 45) at ss_bcs_cold; 11 values from 54.302 to 71.113
    row ota_dc_gain, met on the schematic: 201.098 (at least 200) at ff_wcs_hot; 11 values from 201.1 to 461.56
    row ota_excess_phase_int, met on the schematic: 5.6469 mrad (at most 6) at ss_bcs_hot; 11 values from -3.7959 to 5.6469
    row ota_excess_phase_qtr, met on the schematic: 5.77313 mrad (at most 6) at ss_bcs_hot; 11 values from -3.6815 to 5.7731
    row ota_input_capacitance, met on the schematic: 304.339 fF (at most 600) at ff_wcs_hot; 11 values from 273.49 to 304.34
    row ota_hd3, met on the schematic: 0.266163 % (at most 0.4) at ss_bcs_cold; 11 values from 0.1491 to 0.26616
    row array_switch_rc, met: 0.90724 ns (at most 2) at ff_wcs_hot; 11 values from 0.61747 to 0.90724
    row array_leakage_300k, met: 0.13408 uS (at most 0.2) at ff_wcs_hot; 11 values from 0.077334 to 0.13408
    row array_leakage_100k, met: 0.0600089 uS (at most 0.2) at ff_wcs_hot; 11 values from 0.034513 to 0.060009
    row follower_ugb, met on the schematic: 6.797091 MHz (at least 5) at ss_hv_hot; 11 values from 6.7971 to 9.8591
    row follower_loss, met on the schematic: -0.03590715 dB (at least -0.2) at ff_wcs_hot; 11 values from -0.035907 to -0.022531
    row follower_switch_ron, met on the schematic: 325.3651 ohm (at most 400) at ss_bcs_cold; 11 values from 65.523 to 325.37
    row follower_current, met on the schematic: 140.4584 uA (at most 200) at ff_wcs_cold; 11 values from 122.14 to 140.46
    row tgate_isolation, met on the schematic: 131.077 dB (at least 40) at ff_wcs_hot; 11 values from 131.08 to 183.27
    row ota_dc_gain_out_low, missed on the schematic: 88.9041 (at least 200) at ff_wcs_hot; 11 values from 88.904 to 451.48, 2 outside
    row ota_dc_gain_out_high, met on the schematic: 246.835 (at least 200) at ff_wcs_hot; 11 values from 246.84 to 472.56
    row ota_saturation_margin, missed on the schematic: -92.2297 mV (at least 50) at ff_wcs_hot; 11 values from -92.23 to 15.533, 11 outside
    row ota_fine_span, missed on the schematic: 1.15197 (at least 1.16) at ff_wcs_cold; 11 values from 1.152 to 1.1795, 2 outside
    row ota_fine_step, missed on the schematic: 2.98294 % (at most 2.8) at ss_bcs_hot; 11 values from 2.5466 to 2.9829, 4 outside
    row dac_saturation_margin, met on the schematic: 53.4629 mV (at least 50) at ff_wcs_hot; 11 values from 53.463 to 202.78
    Not a sign-off. Schematic of ota_integrator, ota_quarter, bias_dac, tgate, follower and 1 more; runs in build/sweeps/crossings/all/spec

# Crossings outside the locked corners

Written by `make crossings` (scripts/sweep_table.py and the Makefile) from these runs:

    signoff sim sweeps/crossings.toml ota array dac tgate follower stability trim --corner sf_cold,sf_hot,fs_cold,fs_hot,ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot,ss_hv_cold,ss_hv_hot,ff_hv_hot,ff_lv_cold --samples 0 -j 8
    signoff sim sweeps/crossings.toml ota --corner sf_cold,sf_hot,fs_cold,fs_hot,ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot,ss_hv_cold,ss_hv_hot,ff_hv_hot,ff_lv_cold --samples 0 --schematic --at margins=1 -j 8

| Row | Limit | sf_cold | sf_hot | fs_cold | fs_hot | ss_bcs_cold | ss_bcs_hot | ff_wcs_cold | ff_wcs_hot | ss_hv_cold | ss_hv_hot | ff_hv_hot | ff_lv_cold |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| f0_100k_trimmed | ≥ -2 and ≤ 2 % | 0.6518 | 0.8293 | 0.9974 | 1.028 | 0.9543 | 0.6283 | -0.4356 | -0.5334 | 0.7406 | -0.7039 | 0.5207 | 0.5812 |
| f0_300k_trimmed | ≥ -2 and ≤ 2 % | 0.07991 | 0.8095 | 0.4285 | 1.013 | -0.8882 | -0.7156 | 0.2645 | 0.9964 | -0.6954 | 0.8171 | 0.5842 | 0.1364 |
| coarse_span_top | ≥ 300 kHz | 539.6 | 470 | 552.4 | 480.6 | 603.3 | 522.8 | 497 | 431.2 | 473.2 | 414.1 | 553.5 | 636.3 |
| coarse_span_bottom | ≤ 100 kHz | 44.7 | 38.69 | 45.98 | 39.72 | 50.4 | 43.48 | 41.1 | 35.46 | 38.77 | 33.71 | 46.35 | 53.66 |
| fine_over_coarse | ≥ 1 | 1.21 | 1.237 | 1.173 | 1.205 | 1.304 | 1.331 | 1.08 | 1.127 | 1.155 | 1.203 | 1.269 | 1.225 |
| q_100k | ≥ 3.2 and ≤ 4.8 | 3.91 | 3.884 | 3.902 | 3.864 | 3.932 | 3.905 | 3.877 | 3.808 | 3.885 | 3.871 | 3.849 | 3.884 |
| q_300k | ≥ 3.2 and ≤ 4.8 | 3.937 | 3.962 | 3.93 | 3.945 | 4.014 | 4.037 | 3.852 | 3.849 | 3.865 | 3.9 | 3.999 | 4.005 |
| gain_100k | ≥ -1 and ≤ 1 dB | -0.2465 | -0.311 | -0.2656 | -0.3574 | -0.1988 | -0.2688 | -0.3202 | -0.4871 | -0.3033 | -0.34 | -0.3769 | -0.3016 |
| gain_300k | ≥ -1 and ≤ 1 dB | -0.2788 | -0.2396 | -0.2944 | -0.2794 | -0.1073 | -0.0788 | -0.47 | -0.5018 | -0.4427 | -0.3833 | -0.1473 | -0.1257 |
| follower_phase_margin | ≥ 45 deg | 63.22 | 61.91 | 64.39 | 62.77 | 54.26 | 55.14 | 69.79 | 64.91 | 69.73 | 67.49 | 59.19 | 57.36 |
| coarse_f0_span | ≥ 10 | 10.36 | 10.36 | 10.36 | 10.36 | 10.19 | 10.18 | 10.51 | 10.5 | 10.5 | 10.5 | 10.19 | 10.19 |
| ota_dc_gain | ≥ 200 | 390.1 | 259.1 | 352.2 | 223.7 | 375.5 | 255.3 | 347.5 | **185.7** miss | 433.2 | 283.4 | 202.5 | 306.6 |
| ota_excess_phase_int | ≤ 6 mrad | 0.5279 | 3.357 | 0.09937 | 3.015 | 3.455 | **6.215** miss | -3.385 | 0.3836 | -2.328 | 0.7904 | 4.765 | 2.644 |
| ota_excess_phase_qtr | ≤ 6 mrad | 0.5275 | 3.357 | 0.09866 | 3.014 | 3.454 | **6.214** miss | -3.385 | 0.382 | -2.328 | 0.7899 | 4.765 | 2.643 |
| ota_input_capacitance | ≤ 600 fF | 350.2 | 355.2 | 357.7 | 363.1 | 354.9 | 362.7 | 353.1 | 370.8 | 346.9 | 352 | 356.3 | 361.7 |
| ota_hd3 | ≤ 0.4 % | 0.2186 | 0.1602 | 0.2059 | 0.1546 | 0.2566 | 0.2208 | 0.1768 | 0.184 | 0.2003 | 0.1477 | 0.1672 | 0.2275 |
| array_switch_rc | ≤ 2 ns | 0.6351 | 0.7447 | 0.6186 | 0.7266 | 0.7139 | 0.8186 | 0.6115 | 0.8983 | 0.6153 | 0.7323 | 0.5985 | 0.6387 |
| array_leakage_300k | ≤ 0.2 uS | 0.08523 | 0.1004 | 0.08324 | 0.09861 | 0.08608 | 0.0991 | 0.09079 | 0.1344 | 0.09082 | 0.1084 | 0.07428 | 0.07755 |
| array_leakage_100k | ≤ 0.2 uS | 0.03809 | 0.04483 | 0.0372 | 0.04397 | 0.0383 | 0.0441 | 0.0407 | 0.06003 | 0.04068 | 0.04854 | 0.03294 | 0.03456 |
| follower_ugb | ≥ 5 MHz | 9.276 | 7.166 | 9.689 | 7.422 | 8.481 | 6.871 | 10.05 | 6.908 | 9.073 | 6.892 | 8.369 | 9.886 |
| follower_loss | ≥ -0.2 dB | -0.02459 | -0.03251 | -0.02498 | -0.03347 | -0.02258 | -0.03082 | -0.02523 | -0.03597 | -0.02541 | -0.03359 | -0.03243 | -0.02437 |
| follower_switch_ron | ≤ 400 ohm | 123.2 | 148.1 | 102.7 | 129.3 | 325.4 | 296.7 | 65.52 | 166.2 | 90.23 | 118.3 | 88.67 | 147.6 |
| follower_current | ≤ 200 uA | 131 | 134.4 | 138 | 140.2 | 123.6 | 127.4 | 143.8 | 132.1 | 139.8 | 141.9 | 145.2 | 128.5 |
| tgate_isolation | ≥ 40 dB | 180.5 | 150.2 | 172.6 | 140.7 | 174.4 | 149.4 | 169.4 | 131.1 | 183.3 | 158.4 | 139.9 | 162.2 |
| ota_dc_gain_out_low | ≥ 200 | 379.7 | 228.2 | 343.1 | **141.3** miss | 373.2 | 243.4 | 334.7 | **96.24** miss | 417 | 262.4 | **99.54** miss | 303.8 |
| ota_dc_gain_out_high | ≥ 200 | 399.6 | 270.2 | 362.1 | 242.8 | 371.9 | 256.3 | 362.6 | 207 | 449.6 | 297.9 | 239.3 | 306.5 |
| ota_fine_span | ≥ 1.16 | 1.166 | 1.173 | 1.16 | 1.168 | 1.176 | 1.181 | **1.151** miss | **1.158** miss | 1.163 | 1.17 | 1.172 | 1.164 |
| ota_fine_step | ≤ 2.8 % | 2.757 | **2.857** miss | 2.672 | 2.783 | **2.905** miss | **2.987** miss | 2.539 | 2.65 | 2.712 | **2.815** miss | **2.836** miss | 2.729 |
| dac_saturation_margin | ≥ 50 mV | 186.3 | 112.4 | 153.7 | 74.99 | 83.46 | 111.7 | 132.9 | 53.46 | 202.8 | 128.9 | 56.43 | 135.5 |
| ota_saturation_margin | ≥ 50 mV | **13.27** miss | **-49.11** miss | **5.662** miss | **-79.36** miss | **-33.72** miss | **-86.28** miss | **-11.18** miss | **-92.23** miss | **15.53** miss | **-32.24** miss | **-91.92** miss | **-23.83** miss |

Misses:

- ota_dc_gain at ff_wcs_hot: 185.7 against ≥ 200
- ota_excess_phase_int at ss_bcs_hot: 6.215 against ≤ 6 mrad
- ota_excess_phase_qtr at ss_bcs_hot: 6.214 against ≤ 6 mrad
- ota_dc_gain_out_low at fs_hot: 141.3 against ≥ 200
- ota_dc_gain_out_low at ff_wcs_hot: 96.24 against ≥ 200
- ota_dc_gain_out_low at ff_hv_hot: 99.54 against ≥ 200
- ota_fine_span at ff_wcs_cold: 1.151 against ≥ 1.16
- ota_fine_span at ff_wcs_hot: 1.158 against ≥ 1.16
- ota_fine_step at sf_hot: 2.857 against ≤ 2.8 %
- ota_fine_step at ss_bcs_cold: 2.905 against ≤ 2.8 %
- ota_fine_step at ss_bcs_hot: 2.987 against ≤ 2.8 %
- ota_fine_step at ss_hv_hot: 2.815 against ≤ 2.8 %
- ota_fine_step at ff_hv_hot: 2.836 against ≤ 2.8 %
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
- ota_saturation_margin at ff_hv_hot: -91.92 against ≥ 50 mV
- ota_saturation_margin at ff_lv_cold: -23.83 against ≥ 50 mV


Exit status of each step: all 1 margins 1 

## Printed figures

    trim sf_cold: coarse_100k=13, fine_100k=3, f0_100k_khz=100.65, f0_100k_err_pct=0.65183, q_100k=3.9102, gain_100k_db=-0.24649, coarse_300k=4, fine_300k=3, f0_300k_khz=300.24, f0_300k_err_pct=0.079905, q_300k=3.9365, gain_300k_db=-0.27878, f0_top_khz=539.57, f0_bottom_khz=44.7, f0_span=10.36, fine_over_step=1.2099, ac_runs=22, ac_narrow_runs=19, ac_refused=0
    trim sf_hot: coarse_100k=12, fine_100k=4, f0_100k_khz=100.83, f0_100k_err_pct=0.82934, q_100k=3.8838, gain_100k_db=-0.31097, coarse_300k=3, fine_300k=4, f0_300k_khz=302.43, f0_300k_err_pct=0.80955, q_300k=3.9623, gain_300k_db=-0.23961, f0_top_khz=469.97, f0_bottom_khz=38.689, f0_span=10.36, fine_over_step=1.2372, ac_runs=18, ac_narrow_runs=14, ac_refused=0
    trim fs_cold: coarse_100k=13, fine_100k=2, f0_100k_khz=101, f0_100k_err_pct=0.99738, q_100k=3.902, gain_100k_db=-0.26562, coarse_300k=4, fine_300k=2, f0_300k_khz=301.29, f0_300k_err_pct=0.42847, q_300k=3.93, gain_300k_db=-0.29444, f0_top_khz=552.4, f0_bottom_khz=45.977, f0_span=10.361, fine_over_step=1.1728, ac_runs=20, ac_narrow_runs=16, ac_refused=0
    trim fs_hot: coarse_100k=12, fine_100k=3, f0_100k_khz=101.03, f0_100k_err_pct=1.0282, q_100k=3.8635, gain_100k_db=-0.35743, coarse_300k=3, fine_300k=3, f0_300k_khz=303.04, f0_300k_err_pct=1.0129, q_300k=3.9447, gain_300k_db=-0.27935, f0_top_khz=480.55, f0_bottom_khz=39.723, f0_span=10.36, fine_over_step=1.2051, ac_runs=22, ac_narrow_runs=18, ac_refused=0
    trim ss_bcs_cold: coarse_100k=14, fine_100k=3, f0_100k_khz=100.95, f0_100k_err_pct=0.9543, q_100k=3.9324, gain_100k_db=-0.19882, coarse_300k=5, fine_300k=3, f0_300k_khz=297.33, f0_300k_err_pct=-0.88823, q_300k=4.0144, gain_300k_db=-0.10728, f0_top_khz=603.33, f0_bottom_khz=50.402, f0_span=10.187, fine_over_step=1.3042, ac_runs=21, ac_narrow_runs=17, ac_refused=0
    trim ss_bcs_hot: coarse_100k=13, fine_100k=4, f0_100k_khz=100.63, f0_100k_err_pct=0.62835, q_100k=3.9047, gain_100k_db=-0.26876, coarse_300k=4, fine_300k=4, f0_300k_khz=297.85, f0_300k_err_pct=-0.71557, q_300k=4.0369, gain_300k_db=-0.078802, f0_top_khz=522.85, f0_bottom_khz=43.481, f0_span=10.185, fine_over_step=1.331, ac_runs=20, ac_narrow_runs=15, ac_refused=0
    trim ff_wcs_cold: coarse_100k=12, fine_100k=1, f0_100k_khz=99.564, f0_100k_err_pct=-0.43564, q_100k=3.877, gain_100k_db=-0.32016, coarse_300k=3, fine_300k=1, f0_300k_khz=300.79, f0_300k_err_pct=0.26449, q_300k=3.8523, gain_300k_db=-0.47003, f0_top_khz=496.98, f0_bottom_khz=41.105, f0_span=10.506, fine_over_step=1.0804, ac_runs=22, ac_narrow_runs=16, ac_refused=0
    trim ff_wcs_hot: coarse_100k=11, fine_100k=2, f0_100k_khz=99.467, f0_100k_err_pct=-0.53335, q_100k=3.8078, gain_100k_db=-0.48708, coarse_300k=2, fine_300k=2, f0_300k_khz=302.99, f0_300k_err_pct=0.99636, q_300k=3.8489, gain_300k_db=-0.50177, f0_top_khz=431.24, f0_bottom_khz=35.457, f0_span=10.502, fine_over_step=1.1273, ac_runs=22, ac_narrow_runs=17, ac_refused=0
    trim ss_hv_cold: coarse_100k=12, fine_100k=4, f0_100k_khz=100.74, f0_100k_err_pct=0.74061, q_100k=3.8854, gain_100k_db=-0.30333, coarse_300k=3, fine_300k=3, f0_300k_khz=297.91, f0_300k_err_pct=-0.69543, q_300k=3.8654, gain_300k_db=-0.44269, f0_top_khz=473.2, f0_bottom_khz=38.773, f0_span=10.503, fine_over_step=1.1552, ac_runs=18, ac_narrow_runs=14, ac_refused=0
    trim ss_hv_hot: coarse_100k=11, fine_100k=4, f0_100k_khz=99.296, f0_100k_err_pct=-0.70385, q_100k=3.8714, gain_100k_db=-0.33998, coarse_300k=2, fine_300k=4, f0_300k_khz=302.45, f0_300k_err_pct=0.81708, q_300k=3.9001, gain_300k_db=-0.38332, f0_top_khz=414.09, f0_bottom_khz=33.712, f0_span=10.502, fine_over_step=1.2026, ac_runs=21, ac_narrow_runs=15, ac_refused=0
    trim ff_hv_hot: coarse_100k=14, fine_100k=7, f0_100k_khz=100.52, f0_100k_err_pct=0.52069, q_100k=3.8493, gain_100k_db=-0.37688, coarse_300k=4, fine_300k=2, f0_300k_khz=301.75, f0_300k_err_pct=0.58419, q_300k=3.9986, gain_300k_db=-0.14734, f0_top_khz=553.54, f0_bottom_khz=46.348, f0_span=10.192, fine_over_step=1.2695, ac_runs=23, ac_narrow_runs=16, ac_refused=0
    trim ff_lv_cold: coarse_100k=15, fine_100k=6, f0_100k_khz=100.58, f0_100k_err_pct=0.58116, q_100k=3.8841, gain_100k_db=-0.30158, coarse_300k=5, fine_300k=1, f0_300k_khz=300.41, f0_300k_err_pct=0.13642, q_300k=4.0052, gain_300k_db=-0.12574, f0_top_khz=636.26, f0_bottom_khz=53.656, f0_span=10.191, fine_over_step=1.2245, ac_runs=30, ac_narrow_runs=24, ac_refused=0
    stability sf_cold: ugb=7.906e+06..1.0242e+07, phase=-116.78..-115.3, crossing=8.3413e+07..9.5386e+07, margin=-28.901..-26.514, phase_margin_deg=63.218, ugb_mhz=7.906, phase_margin_deg_code0=63.218, phase_margin_deg_code7=64.696, ugb_mhz_code0=7.906, ugb_mhz_code7=10.242, gain_margin_db=26.514, gain_margin_db_code0=28.901, gain_margin_db_code7=26.514
    stability sf_hot: ugb=6.1445e+06..7.8796e+06, phase=-118.09..-117.04, crossing=7.4254e+07..8.5413e+07, margin=-31.541..-29.201, phase_margin_deg=61.907, ugb_mhz=6.1444, phase_margin_deg_code0=61.907, phase_margin_deg_code7=62.956, ugb_mhz_code0=6.1444, ugb_mhz_code7=7.8796, gain_margin_db=29.201, gain_margin_db_code0=31.541, gain_margin_db_code7=29.201
    stability fs_cold: ugb=8.256e+06..1.0704e+07, phase=-115.61..-114.11, crossing=8.4533e+07..9.6318e+07, margin=-28.207..-25.849, phase_margin_deg=64.388, ugb_mhz=8.256, phase_margin_deg_code0=64.388, phase_margin_deg_code7=65.893, ugb_mhz_code0=8.256, ugb_mhz_code7=10.704, gain_margin_db=25.849, gain_margin_db_code0=28.207, gain_margin_db_code7=25.849
    stability fs_hot: ugb=6.365e+06..8.1622e+06, phase=-117.23..-116.16, crossing=7.5084e+07..8.6075e+07, margin=-30.947..-28.629, phase_margin_deg=62.772, ugb_mhz=6.3651, phase_margin_deg_code0=62.772, phase_margin_deg_code7=63.837, ugb_mhz_code0=6.3651, ugb_mhz_code7=8.1622, gain_margin_db=28.629, gain_margin_db_code0=30.947, gain_margin_db_code7=28.629
    stability ss_bcs_cold: ugb=7.3441e+06..9.2547e+06, phase=-125.74..-125.65, crossing=8.4361e+07..9.8905e+07, margin=-32.404..-30.526, phase_margin_deg=54.26, ugb_mhz=7.3441, phase_margin_deg_code0=54.26, phase_margin_deg_code7=54.348, ugb_mhz_code0=7.3441, ugb_mhz_code7=9.2547, gain_margin_db=30.526, gain_margin_db_code0=32.404, gain_margin_db_code7=30.526
    stability ss_bcs_hot: ugb=5.9468e+06..7.4997e+06, phase=-124.86..-124.84, crossing=7.2974e+07..8.6185e+07, margin=-33.961..-32.101, phase_margin_deg=55.137, ugb_mhz=5.9468, phase_margin_deg_code0=55.156, phase_margin_deg_code7=55.137, ugb_mhz_code0=5.9468, ugb_mhz_code7=7.4997, gain_margin_db=32.1, gain_margin_db_code0=33.961, gain_margin_db_code7=32.1
    stability ff_wcs_cold: ugb=8.4789e+06..1.1194e+07, phase=-110.21..-107.91, crossing=8.3351e+07..9.3772e+07, margin=-26.253..-23.729, phase_margin_deg=69.793, ugb_mhz=8.4789, phase_margin_deg_code0=69.793, phase_margin_deg_code7=72.088, ugb_mhz_code0=8.4789, ugb_mhz_code7=11.194, gain_margin_db=23.729, gain_margin_db_code0=26.253, gain_margin_db_code7=23.729
    stability ff_wcs_hot: ugb=5.9158e+06..7.6036e+06, phase=-115.09..-113.65, crossing=7.5089e+07..8.5379e+07, margin=-30.934..-28.532, phase_margin_deg=64.907, ugb_mhz=5.9158, phase_margin_deg_code0=64.907, phase_margin_deg_code7=66.345, ugb_mhz_code0=5.9158, ugb_mhz_code7=7.6036, gain_margin_db=28.532, gain_margin_db_code0=30.934, gain_margin_db_code7=28.532
    stability ss_hv_cold: ugb=7.6643e+06..1.0091e+07, phase=-110.27..-108.33, crossing=8.2714e+07..9.3742e+07, margin=-27.472..-25, phase_margin_deg=69.731, ugb_mhz=7.6643, phase_margin_deg_code0=69.731, phase_margin_deg_code7=71.67, ugb_mhz_code0=7.6643, ugb_mhz_code7=10.091, gain_margin_db=25, gain_margin_db_code0=27.472, gain_margin_db_code7=25
    stability ss_hv_hot: ugb=5.8777e+06..7.615e+06, phase=-112.51..-111.04, crossing=7.4152e+07..8.4407e+07, margin=-30.354..-27.906, phase_margin_deg=67.488, ugb_mhz=5.8777, phase_margin_deg_code0=67.488, phase_margin_deg_code7=68.957, ugb_mhz_code0=5.8777, ugb_mhz_code7=7.615, gain_margin_db=27.905, gain_margin_db_code0=30.354, gain_margin_db_code7=27.905
    stability ff_hv_hot: ugb=7.1945e+06..9.1898e+06, phase=-120.81..-119.79, crossing=7.4279e+07..8.5865e+07, margin=-30.436..-28.2, phase_margin_deg=59.188, ugb_mhz=7.1945, phase_margin_deg_code0=59.188, phase_margin_deg_code7=60.209, ugb_mhz_code0=7.1945, ugb_mhz_code7=9.1898, gain_margin_db=28.2, gain_margin_db_code0=30.436, gain_margin_db_code7=28.2
    stability ff_lv_cold: ugb=8.4992e+06..1.0846e+07, phase=-122.64..-121.6, crossing=8.4096e+07..9.7185e+07, margin=-29.646..-27.471, phase_margin_deg=57.364, ugb_mhz=8.4992, phase_margin_deg_code0=57.364, phase_margin_deg_code7=58.404, ugb_mhz_code0=8.4992, ugb_mhz_code7=10.846, gain_margin_db=27.471, gain_margin_db_code0=29.646, gain_margin_db_code7=27.471
    ota sf_cold: gm_us_int=71.613, a_dc_int=390.12, a_dc_lo_int=379.75, a_dc_hi_int=399.56, a_inp_high_int=367.85, a_inp_low_int=407.56, a_inn_high_int=380.59, a_inn_low_int=391.41, phi_mrad_int=0.52789, s_sens_int=0.40957, gm_span_int=1.1657, gm_step_max_pct_int=2.757, cin_ff_int=350.21, cout_ff_int=218.96, hd3_pct_int=0.21855, f_noise_int=4.9409, idd_ua_int=13.306, gm_us_qtr=17.903, a_dc_qtr=390.12, a_dc_lo_qtr=379.74, a_dc_hi_qtr=399.55, a_inp_high_qtr=367.84, a_inp_low_qtr=407.56, a_inn_high_qtr=380.59, a_inn_low_qtr=391.4, phi_mrad_qtr=0.52746, s_sens_qtr=0.40956, gm_span_qtr=1.1657, gm_step_max_pct_qtr=2.7572, cin_ff_qtr=83.803 and 4 more
    ota sf_hot: gm_us_int=62.237, a_dc_int=259.15, a_dc_lo_int=228.16, a_dc_hi_int=270.2, a_inp_high_int=251.49, a_inp_low_int=263.93, a_inn_high_int=235.59, a_inn_low_int=270.5, phi_mrad_int=3.3572, s_sens_int=0.4369, gm_span_int=1.1731, gm_step_max_pct_int=2.8573, cin_ff_int=355.15, cout_ff_int=222.37, hd3_pct_int=0.16019, f_noise_int=4.8397, idd_ua_int=13.956, gm_us_qtr=15.559, a_dc_qtr=259.15, a_dc_lo_qtr=228.16, a_dc_hi_qtr=270.2, a_inp_high_qtr=251.48, a_inp_low_qtr=263.92, a_inn_high_qtr=235.59, a_inn_low_qtr=270.5, phi_mrad_qtr=3.3566, s_sens_qtr=0.43691, gm_span_qtr=1.1731, gm_step_max_pct_qtr=2.8574, cin_ff_qtr=85.038 and 4 more
    ota fs_cold: gm_us_int=73.435, a_dc_int=352.25, a_dc_lo_int=343.14, a_dc_hi_int=362.09, a_inp_high_int=336.67, a_inp_low_int=363.68, a_inn_high_int=341.02, a_inn_low_int=358, phi_mrad_int=0.099375, s_sens_int=0.40209, gm_span_int=1.1603, gm_step_max_pct_int=2.6724, cin_ff_int=357.74, cout_ff_int=218.81, hd3_pct_int=0.2059, f_noise_int=4.9552, idd_ua_int=13.935, gm_us_qtr=18.359, a_dc_qtr=352.24, a_dc_lo_qtr=343.14, a_dc_hi_qtr=362.09, a_inp_high_qtr=336.67, a_inp_low_qtr=363.68, a_inn_high_qtr=341.01, a_inn_low_qtr=358, phi_mrad_qtr=0.098665, s_sens_qtr=0.40205, gm_span_qtr=1.1603, gm_step_max_pct_qtr=2.6721, cin_ff_qtr=85.684 and 4 more
    ota fs_hot: gm_us_int=63.731, a_dc_int=223.72, a_dc_lo_int=141.26, a_dc_hi_int=242.77, a_inp_high_int=214.82, a_inp_low_int=228.85, a_inn_high_int=162.53, a_inn_low_int=243.72, phi_mrad_int=3.0151, s_sens_int=0.42982, gm_span_int=1.1681, gm_step_max_pct_int=2.7832, cin_ff_int=363.13, cout_ff_int=223.33, hd3_pct_int=0.15456, f_noise_int=4.8355, idd_ua_int=14.517, gm_us_qtr=15.933, a_dc_qtr=223.72, a_dc_lo_qtr=141.26, a_dc_hi_qtr=242.77, a_inp_high_qtr=214.82, a_inp_low_qtr=228.85, a_inn_high_qtr=162.53, a_inn_low_qtr=243.71, phi_mrad_qtr=3.0141, s_sens_qtr=0.42983, gm_span_qtr=1.1681, gm_step_max_pct_qtr=2.7833, cin_ff_qtr=87.032 and 4 more
    ota ss_bcs_cold: gm_us_int=73.169, a_dc_int=375.45, a_dc_lo_int=373.22, a_dc_hi_int=371.93, a_inp_high_int=338.75, a_inp_low_int=406.48, a_inn_high_int=379.77, a_inn_low_int=358.87, phi_mrad_int=3.4552, s_sens_int=0.42947, gm_span_int=1.1756, gm_step_max_pct_int=2.905, cin_ff_int=354.9, cout_ff_int=220.32, hd3_pct_int=0.2566, f_noise_int=4.9545, idd_ua_int=12.862, gm_us_qtr=18.292, a_dc_qtr=375.45, a_dc_lo_qtr=373.22, a_dc_hi_qtr=371.92, a_inp_high_qtr=338.75, a_inp_low_qtr=406.48, a_inn_high_qtr=379.77, a_inn_low_qtr=358.87, phi_mrad_qtr=3.4542, s_sens_qtr=0.42947, gm_span_qtr=1.1756, gm_step_max_pct_qtr=2.9049, cin_ff_qtr=85.35 and 4 more
    ota ss_bcs_hot: gm_us_int=63.316, a_dc_int=255.29, a_dc_lo_int=243.37, a_dc_hi_int=256.32, a_inp_high_int=238.31, a_inp_low_int=266.49, a_inn_high_int=245.8, a_inn_low_int=255.9, phi_mrad_int=6.2153, s_sens_int=0.45276, gm_span_int=1.1809, gm_step_max_pct_int=2.9869, cin_ff_int=362.72, cout_ff_int=223.87, hd3_pct_int=0.22076, f_noise_int=4.8711, idd_ua_int=13.54, gm_us_qtr=15.829, a_dc_qtr=255.29, a_dc_lo_qtr=243.37, a_dc_hi_qtr=256.32, a_inp_high_qtr=238.3, a_inp_low_qtr=266.48, a_inn_high_qtr=245.8, a_inn_low_qtr=255.9, phi_mrad_qtr=6.2137, s_sens_qtr=0.45272, gm_span_qtr=1.1809, gm_step_max_pct_qtr=2.9868, cin_ff_qtr=87.304 and 4 more
    ota ff_wcs_cold: gm_us_int=71.792, a_dc_int=347.52, a_dc_lo_int=334.69, a_dc_hi_int=362.58, a_inp_high_int=340.92, a_inp_low_int=351.45, a_inn_high_int=329.9, a_inn_low_int=363.12, phi_mrad_int=-3.3846, s_sens_int=0.38361, gm_span_int=1.1515, gm_step_max_pct_int=2.5387, cin_ff_int=353.11, cout_ff_int=217.61, hd3_pct_int=0.1768, f_noise_int=4.9589, idd_ua_int=14.373, gm_us_qtr=17.948, a_dc_qtr=347.52, a_dc_lo_qtr=334.68, a_dc_hi_qtr=362.57, a_inp_high_qtr=340.92, a_inp_low_qtr=351.45, a_inn_high_qtr=329.9, a_inn_low_qtr=363.12, phi_mrad_qtr=-3.3847, s_sens_qtr=0.38361, gm_span_qtr=1.1515, gm_step_max_pct_qtr=2.5389, cin_ff_qtr=84.151 and 4 more
    ota ff_wcs_hot: gm_us_int=62.173, a_dc_int=185.67, a_dc_lo_int=96.237, a_dc_hi_int=207.05, a_inp_high_int=169.95, a_inp_low_int=195.59, a_inn_high_int=114.58, a_inn_low_int=208.72, phi_mrad_int=0.38363, s_sens_int=0.40779, gm_span_int=1.1581, gm_step_max_pct_int=2.65, cin_ff_int=370.78, cout_ff_int=227.53, hd3_pct_int=0.18397, f_noise_int=4.7991, idd_ua_int=14.789, gm_us_qtr=15.543, a_dc_qtr=185.67, a_dc_lo_qtr=96.237, a_dc_hi_qtr=207.04, a_inp_high_qtr=169.95, a_inp_low_qtr=195.59, a_inn_high_qtr=114.58, a_inn_low_qtr=208.72, phi_mrad_qtr=0.38198, s_sens_qtr=0.40777, gm_span_qtr=1.1581, gm_step_max_pct_qtr=2.6497, cin_ff_qtr=88.57 and 4 more
    ota ss_hv_cold: gm_us_int=68.12, a_dc_int=433.2, a_dc_lo_int=417.02, a_dc_hi_int=449.56, a_inp_high_int=415.26, a_inp_low_int=446.92, a_inn_high_int=416.08, a_inn_low_int=443.41, phi_mrad_int=-2.3277, s_sens_int=0.39933, gm_span_int=1.1627, gm_step_max_pct_int=2.7118, cin_ff_int=346.93, cout_ff_int=220.61, hd3_pct_int=0.20031, f_noise_int=5.0236, idd_ua_int=13.005, gm_us_qtr=17.03, a_dc_qtr=433.19, a_dc_lo_qtr=417.01, a_dc_hi_qtr=449.55, a_inp_high_qtr=415.26, a_inp_low_qtr=446.91, a_inn_high_qtr=416.07, a_inn_low_qtr=443.4, phi_mrad_qtr=-2.328, s_sens_qtr=0.39933, gm_span_qtr=1.1626, gm_step_max_pct_qtr=2.7115, cin_ff_qtr=82.608 and 4 more
    ota ss_hv_hot: gm_us_int=59.476, a_dc_int=283.42, a_dc_lo_int=262.4, a_dc_hi_int=297.9, a_inp_high_int=278.13, a_inp_low_int=286.44, a_inn_high_int=263.11, a_inn_low_int=298.67, phi_mrad_int=0.79036, s_sens_int=0.42703, gm_span_int=1.1701, gm_step_max_pct_int=2.8147, cin_ff_int=352.03, cout_ff_int=224.19, hd3_pct_int=0.14774, f_noise_int=4.8955, idd_ua_int=13.685, gm_us_qtr=14.869, a_dc_qtr=283.41, a_dc_lo_qtr=262.39, a_dc_hi_qtr=297.9, a_inp_high_qtr=278.12, a_inp_low_qtr=286.44, a_inn_high_qtr=263.11, a_inn_low_qtr=298.67, phi_mrad_qtr=0.78988, s_sens_qtr=0.42703, gm_span_qtr=1.1701, gm_step_max_pct_qtr=2.8147, cin_ff_qtr=83.882 and 4 more
    ota ff_hv_hot: gm_us_int=67.238, a_dc_int=202.55, a_dc_lo_int=99.543, a_dc_hi_int=239.32, a_inp_high_int=191.78, a_inp_low_int=208.5, a_inn_high_int=119.66, a_inn_low_int=240.06, phi_mrad_int=4.7648, s_sens_int=0.44236, gm_span_int=1.1721, gm_step_max_pct_int=2.8365, cin_ff_int=356.29, cout_ff_int=220.43, hd3_pct_int=0.16722, f_noise_int=4.7897, idd_ua_int=14.906, gm_us_qtr=16.81, a_dc_qtr=202.54, a_dc_lo_qtr=99.543, a_dc_hi_qtr=239.32, a_inp_high_qtr=191.78, a_inp_low_qtr=208.5, a_inn_high_qtr=119.66, a_inn_low_qtr=240.06, phi_mrad_qtr=4.7648, s_sens_qtr=0.44239, gm_span_qtr=1.1721, gm_step_max_pct_qtr=2.8363, cin_ff_qtr=85.697 and 4 more
    ota ff_lv_cold: gm_us_int=77.421, a_dc_int=306.63, a_dc_lo_int=303.84, a_dc_hi_int=306.49, a_inp_high_int=284.95, a_inp_low_int=323.32, a_inn_high_int=304.27, a_inn_low_int=301.28, phi_mrad_int=2.6435, s_sens_int=0.41414, gm_span_int=1.1641, gm_step_max_pct_int=2.7286, cin_ff_int=361.73, cout_ff_int=217.4, hd3_pct_int=0.22753, f_noise_int=4.8616, idd_ua_int=14.22, gm_us_qtr=19.355, a_dc_qtr=306.63, a_dc_lo_qtr=303.84, a_dc_hi_qtr=306.49, a_inp_high_qtr=284.95, a_inp_low_qtr=323.32, a_inn_high_qtr=304.26, a_inn_low_qtr=301.28, phi_mrad_qtr=2.6426, s_sens_qtr=0.41413, gm_span_qtr=1.1641, gm_step_max_pct_qtr=2.7287, cin_ff_qtr=87.056 and 4 more
    array sf_cold: off_share_inc1=0.014106, off_share_inc2=0.012686, off_share_inc3=0.012403, off_share_inc4=0.012184, off_share_inc5=0.013321, off_share_inc6=0.010915, off_share_inc7=0.0096182, off_share_inc8=0.0095311, off_share_inc9=0.011648, off_share_inc10=0.0097844, off_share_inc11=0.0087974, off_share_inc12=0.01341, off_share_inc13=0.0096468, off_share_inc14=0.0093708, off_share_inc15=0.0096263, off_share_inc16=0.0090615, off_share_inc17=0.009666, off_share_inc18=0.0085207, off_share_inc19=0.0092052, c_pf_s0=21.17, c_pf_s1=24.128, rc_ns_inc1=0.63513, c_pf_s2=27.608, rc_ns_inc2=0.63147, c_pf_s3=31.563, rc_ns_inc3=0.62146, c_pf_s4=35.974, rc_ns_inc4=0.62897, c_pf_s5=40.92, rc_ns_inc5=0.62988 and 34 more
    array sf_hot: off_share_inc1=0.014091, off_share_inc2=0.012671, off_share_inc3=0.012389, off_share_inc4=0.012166, off_share_inc5=0.013303, off_share_inc6=0.010897, off_share_inc7=0.0096025, off_share_inc8=0.0095152, off_share_inc9=0.011631, off_share_inc10=0.0097667, off_share_inc11=0.0087798, off_share_inc12=0.013392, off_share_inc13=0.0096289, off_share_inc14=0.0093537, off_share_inc15=0.0096083, off_share_inc16=0.0090442, off_share_inc17=0.0096478, off_share_inc18=0.0085029, off_share_inc19=0.009187, c_pf_s0=21.172, c_pf_s1=24.131, rc_ns_inc1=0.74467, c_pf_s2=27.613, rc_ns_inc2=0.7413, c_pf_s3=31.569, rc_ns_inc3=0.73034, c_pf_s4=35.981, rc_ns_inc4=0.73744, c_pf_s5=40.929, rc_ns_inc5=0.73911 and 34 more
    array fs_cold: off_share_inc1=0.014048, off_share_inc2=0.012629, off_share_inc3=0.012347, off_share_inc4=0.012148, off_share_inc5=0.013286, off_share_inc6=0.01088, off_share_inc7=0.009579, off_share_inc8=0.009492, off_share_inc9=0.01161, off_share_inc10=0.0097548, off_share_inc11=0.008768, off_share_inc12=0.013378, off_share_inc13=0.0096197, off_share_inc14=0.0093408, off_share_inc15=0.0096007, off_share_inc16=0.0090334, off_share_inc17=0.0096413, off_share_inc18=0.0084964, off_share_inc19=0.0091814, c_pf_s0=21.163, c_pf_s1=24.122, rc_ns_inc1=0.61856, c_pf_s2=27.602, rc_ns_inc2=0.61607, c_pf_s3=31.557, rc_ns_inc3=0.60715, c_pf_s4=35.968, rc_ns_inc4=0.61257, c_pf_s5=40.914, rc_ns_inc5=0.6142 and 34 more
    array fs_hot: off_share_inc1=0.014025, off_share_inc2=0.012606, off_share_inc3=0.012325, off_share_inc4=0.012123, off_share_inc5=0.013261, off_share_inc6=0.010856, off_share_inc7=0.0095564, off_share_inc8=0.0094695, off_share_inc9=0.011587, off_share_inc10=0.0097314, off_share_inc11=0.0087448, off_share_inc12=0.013354, off_share_inc13=0.0095964, off_share_inc14=0.009318, off_share_inc15=0.0095774, off_share_inc16=0.0090106, off_share_inc17=0.009618, off_share_inc18=0.0084735, off_share_inc19=0.0091583, c_pf_s0=21.165, c_pf_s1=24.124, rc_ns_inc1=0.72662, c_pf_s2=27.606, rc_ns_inc2=0.72435, c_pf_s3=31.562, rc_ns_inc3=0.71455, c_pf_s4=35.975, rc_ns_inc4=0.71956, c_pf_s5=40.922, rc_ns_inc5=0.72195 and 34 more
    array ss_bcs_cold: off_share_inc1=0.015654, off_share_inc2=0.014084, off_share_inc3=0.013775, off_share_inc4=0.013521, off_share_inc5=0.014768, off_share_inc6=0.01212, off_share_inc7=0.010689, off_share_inc8=0.010594, off_share_inc9=0.012928, off_share_inc10=0.010867, off_share_inc11=0.0097769, off_share_inc12=0.01488, off_share_inc13=0.010712, off_share_inc14=0.01041, off_share_inc15=0.010689, off_share_inc16=0.010067, off_share_inc17=0.010734, off_share_inc18=0.0094666, off_share_inc19=0.010222, c_pf_s0=19.324, c_pf_s1=21.991, rc_ns_inc1=0.7139, c_pf_s2=25.131, rc_ns_inc2=0.70818, c_pf_s3=28.696, rc_ns_inc3=0.69476, c_pf_s4=32.67, rc_ns_inc4=0.70627, c_pf_s5=37.13, rc_ns_inc5=0.70672 and 34 more
    array ss_bcs_hot: off_share_inc1=0.015649, off_share_inc2=0.014079, off_share_inc3=0.013769, off_share_inc4=0.013509, off_share_inc5=0.014756, off_share_inc6=0.012108, off_share_inc7=0.01068, off_share_inc8=0.010585, off_share_inc9=0.012917, off_share_inc10=0.010855, off_share_inc11=0.0097642, off_share_inc12=0.014867, off_share_inc13=0.010699, off_share_inc14=0.010398, off_share_inc15=0.010676, off_share_inc16=0.010055, off_share_inc17=0.01072, off_share_inc18=0.0094532, off_share_inc19=0.010209, c_pf_s0=19.328, c_pf_s1=21.995, rc_ns_inc1=0.81858, c_pf_s2=25.136, rc_ns_inc2=0.81347, c_pf_s3=28.703, rc_ns_inc3=0.79926, c_pf_s4=32.678, rc_ns_inc4=0.8098, c_pf_s5=37.139, rc_ns_inc5=0.8113 and 34 more
    array ff_wcs_cold: off_share_inc1=0.012785, off_share_inc2=0.011489, off_share_inc3=0.011229, off_share_inc4=0.011056, off_share_inc5=0.012102, off_share_inc6=0.009897, off_share_inc7=0.0087078, off_share_inc8=0.0086274, off_share_inc9=0.010565, off_share_inc10=0.0088723, off_share_inc11=0.007971, off_share_inc12=0.012177, off_share_inc13=0.0087507, off_share_inc14=0.0084942, off_share_inc15=0.0087339, off_share_inc16=0.0082144, off_share_inc17=0.0087702, off_share_inc18=0.007726, off_share_inc19=0.0083519, c_pf_s0=23.009, c_pf_s1=26.259, rc_ns_inc1=0.61147, c_pf_s2=30.08, rc_ns_inc2=0.6099, c_pf_s3=34.424, rc_ns_inc3=0.6025, c_pf_s4=39.272, rc_ns_inc4=0.60605, c_pf_s5=44.705, rc_ns_inc5=0.60793 and 34 more
    array ff_wcs_hot: off_share_inc1=0.012764, off_share_inc2=0.011469, off_share_inc3=0.011209, off_share_inc4=0.011034, off_share_inc5=0.01208, off_share_inc6=0.0098757, off_share_inc7=0.0086876, off_share_inc8=0.0086072, off_share_inc9=0.010545, off_share_inc10=0.0088513, off_share_inc11=0.0079503, off_share_inc12=0.012155, off_share_inc13=0.0087299, off_share_inc14=0.0084738, off_share_inc15=0.0087131, off_share_inc16=0.008194, off_share_inc17=0.0087494, off_share_inc18=0.0077055, off_share_inc19=0.0083311, c_pf_s0=23.011, c_pf_s1=26.262, rc_ns_inc1=0.89832, c_pf_s2=30.084, rc_ns_inc2=0.89486, c_pf_s3=34.43, rc_ns_inc3=0.88291, c_pf_s4=39.28, rc_ns_inc4=0.89043, c_pf_s5=44.714, rc_ns_inc5=0.89227 and 34 more
    array ss_hv_cold: off_share_inc1=0.012889, off_share_inc2=0.011592, off_share_inc3=0.01133, off_share_inc4=0.01112, off_share_inc5=0.012165, off_share_inc6=0.0099604, off_share_inc7=0.0087779, off_share_inc8=0.0086973, off_share_inc9=0.010634, off_share_inc10=0.0089251, off_share_inc11=0.0080238, off_share_inc12=0.012235, off_share_inc13=0.0087991, off_share_inc14=0.0085476, off_share_inc15=0.0087796, off_share_inc16=0.0082645, off_share_inc17=0.0088143, off_share_inc18=0.0077692, off_share_inc19=0.0083941, c_pf_s0=23.021, c_pf_s1=26.271, rc_ns_inc1=0.61529, c_pf_s2=30.091, rc_ns_inc2=0.61201, c_pf_s3=34.435, rc_ns_inc3=0.60309, c_pf_s4=39.283, rc_ns_inc4=0.60983, c_pf_s5=44.715, rc_ns_inc5=0.6105 and 34 more
    array ss_hv_hot: off_share_inc1=0.012885, off_share_inc2=0.011587, off_share_inc3=0.011326, off_share_inc4=0.011111, off_share_inc5=0.012156, off_share_inc6=0.0099508, off_share_inc7=0.008771, off_share_inc8=0.00869, off_share_inc9=0.010626, off_share_inc10=0.0089151, off_share_inc11=0.0080135, off_share_inc12=0.012225, off_share_inc13=0.0087885, off_share_inc14=0.0085383, off_share_inc15=0.0087689, off_share_inc16=0.0082548, off_share_inc17=0.0088032, off_share_inc18=0.0077585, off_share_inc19=0.008383, c_pf_s0=23.026, c_pf_s1=26.277, rc_ns_inc1=0.73234, c_pf_s2=30.098, rc_ns_inc2=0.72911, c_pf_s3=34.443, rc_ns_inc3=0.71916, c_pf_s4=39.293, rc_ns_inc4=0.72586, c_pf_s5=44.727, rc_ns_inc5=0.72711 and 34 more
    array ff_hv_hot: off_share_inc1=0.015497, off_share_inc2=0.01393, off_share_inc3=0.013624, off_share_inc4=0.013411, off_share_inc5=0.01466, off_share_inc6=0.012013, off_share_inc7=0.010575, off_share_inc8=0.01048, off_share_inc9=0.012815, off_share_inc10=0.010774, off_share_inc11=0.0096839, off_share_inc12=0.014779, off_share_inc13=0.010625, off_share_inc14=0.010316, off_share_inc15=0.010605, off_share_inc16=0.0099775, off_share_inc17=0.010652, off_share_inc18=0.0093856, off_share_inc19=0.010143, c_pf_s0=19.312, c_pf_s1=21.98, rc_ns_inc1=0.59847, c_pf_s2=25.121, rc_ns_inc2=0.59796, c_pf_s3=28.689, rc_ns_inc3=0.59027, c_pf_s4=32.664, rc_ns_inc4=0.59206, c_pf_s5=37.126, rc_ns_inc5=0.59543 and 34 more
    array ff_lv_cold: off_share_inc1=0.015526, off_share_inc2=0.013959, off_share_inc3=0.013652, off_share_inc4=0.013441, off_share_inc5=0.01469, off_share_inc6=0.012043, off_share_inc7=0.010603, off_share_inc8=0.010508, off_share_inc9=0.012843, off_share_inc10=0.010802, off_share_inc11=0.0097121, off_share_inc12=0.014808, off_share_inc13=0.010653, off_share_inc14=0.010344, off_share_inc15=0.010633, off_share_inc16=0.010005, off_share_inc17=0.01068, off_share_inc18=0.0094134, off_share_inc19=0.010171, c_pf_s0=19.312, c_pf_s1=21.979, rc_ns_inc1=0.63874, c_pf_s2=25.119, rc_ns_inc2=0.63618, c_pf_s3=28.685, rc_ns_inc3=0.62618, c_pf_s4=32.659, rc_ns_inc4=0.63189, c_pf_s5=37.119, rc_ns_inc5=0.63408 and 34 more
    follower sf_cold: idd_on=-0.00013104, idd_off=-1.4739e-10, out_dc=0.5979, bus_leak=-7.9421e-12, idd_on_ua=131.04, idd_off_na=0.14739, out_dc_v=0.5979, bus_leak_off_na=-0.0079421, gain=-0.024549, drive=3.8002e-05, ugb=9.2761e+06, gain_db_300k=-0.024587, ugb_mhz=9.2761, leak=9.3141e-06, source=0.93543..1, iso_in_to_out_db=100.62, iso_db=100.04..100.62, iso_out_to_in_db=100.04, ron_ohm=123.17
    follower sf_hot: idd_on=-0.00013437, idd_off=-3.139e-09, out_dc=0.59713, bus_leak=-8.3297e-11, idd_on_ua=134.37, idd_off_na=3.139, out_dc_v=0.59713, bus_leak_off_na=-0.083297, gain=-0.032462, drive=4.6621e-05, ugb=7.1656e+06, gain_db_300k=-0.032508, ugb_mhz=7.1656, leak=9.0956e-06..9.0956e-06, source=0.93543..1, iso_in_to_out_db=100.82, iso_db=100.24..100.82, iso_out_to_in_db=100.24, ron_ohm=148.07
    follower fs_cold: idd_on=-0.00013802, idd_off=-5.8644e-11, out_dc=0.59808, bus_leak=2.0076e-12, idd_on_ua=138.02, idd_off_na=0.058644, out_dc_v=0.59808, bus_leak_off_na=0.0020076, gain=-0.024938, drive=3.9066e-05, ugb=9.6891e+06, gain_db_300k=-0.024977, ugb_mhz=9.6891, leak=9.8745e-06..9.8745e-06, source=0.93543..1, iso_in_to_out_db=100.11, iso_db=99.53..100.11, iso_out_to_in_db=99.53, ron_ohm=102.73
    follower fs_hot: idd_on=-0.00014023, idd_off=-1.4795e-09, out_dc=0.59731, bus_leak=3.6987e-09, idd_on_ua=140.23, idd_off_na=1.4795, out_dc_v=0.59731, bus_leak_off_na=3.6987, gain=-0.033424, drive=4.8012e-05, ugb=7.4224e+06, gain_db_300k=-0.033472, ugb_mhz=7.4224, leak=1.0266e-05..1.0269e-05, source=0.93539..1, iso_in_to_out_db=99.77, iso_db=99.192..99.77, iso_out_to_in_db=99.192, ron_ohm=129.31
    follower ss_bcs_cold: idd_on=-0.00012356, idd_off=-2.4435e-11, out_dc=0.59778, bus_leak=-1.7029e-12, idd_on_ua=123.56, idd_off_na=0.024435, out_dc_v=0.59778, bus_leak_off_na=-0.0017029, gain=-0.022547, drive=3.7839e-05, ugb=8.4811e+06, gain_db_300k=-0.022585, ugb_mhz=8.4811, leak=9.3181e-06, source=0.93543..1, iso_in_to_out_db=100.61, iso_db=100.03..100.61, iso_out_to_in_db=100.03, ron_ohm=325.37
    follower ss_bcs_hot: idd_on=-0.0001274, idd_off=-6.2354e-10, out_dc=0.597, bus_leak=-4.9947e-11, idd_on_ua=127.4, idd_off_na=0.62354, out_dc_v=0.597, bus_leak_off_na=-0.049947, gain=-0.030776, drive=4.607e-05, ugb=6.8705e+06, gain_db_300k=-0.030822, ugb_mhz=6.8705, leak=9.0897e-06..9.0897e-06, source=0.93543..1, iso_in_to_out_db=100.83, iso_db=100.25..100.83, iso_out_to_in_db=100.25, ron_ohm=296.75
    follower ff_wcs_cold: idd_on=-0.00014379, idd_off=-3.6787e-10, out_dc=0.59819, bus_leak=-9.8816e-12, idd_on_ua=143.79, idd_off_na=0.36787, out_dc_v=0.59819, bus_leak_off_na=-0.0098816, gain=-0.025195, drive=3.9241e-05, ugb=1.005e+07, gain_db_300k=-0.025235, ugb_mhz=10.05, leak=9.8893e-06..9.8893e-06, source=0.93544..1, iso_in_to_out_db=100.1, iso_db=99.517..100.1, iso_out_to_in_db=99.517, ron_ohm=65.523
    follower ff_wcs_hot: idd_on=-0.0001321, idd_off=-6.5548e-09, out_dc=0.59704, bus_leak=9.1751e-09, idd_on_ua=132.1, idd_off_na=6.5548, out_dc_v=0.59704, bus_leak_off_na=9.1751, gain=-0.035912, drive=5.3444e-05, ugb=6.9078e+06, gain_db_300k=-0.035966, ugb_mhz=6.9078, leak=1.2303e-05..1.232e-05, source=0.93537..1, iso_in_to_out_db=98.188, iso_db=97.619..98.188, iso_out_to_in_db=97.619, ron_ohm=166.21
    follower ss_hv_cold: idd_on=-0.00013979, idd_off=-4.2034e-11, out_dc=0.59806, bus_leak=-2.4745e-12, idd_on_ua=139.79, idd_off_na=0.042034, out_dc_v=0.59806, bus_leak_off_na=-0.0024745, gain=-0.025369, drive=4.0606e-05, ugb=9.073e+06, gain_db_300k=-0.02541, ugb_mhz=9.073, leak=8.8043e-06, source=0.93543..1, iso_in_to_out_db=101.11, iso_db=100.53..101.11, iso_out_to_in_db=100.53, ron_ohm=90.227
    follower ss_hv_hot: idd_on=-0.00014189, idd_off=-7.3691e-10, out_dc=0.59737, bus_leak=-7.392e-11, idd_on_ua=141.89, idd_off_na=0.73691, out_dc_v=0.59737, bus_leak_off_na=-0.07392, gain=-0.033542, drive=4.9964e-05, ugb=6.8923e+06, gain_db_300k=-0.033592, ugb_mhz=6.8923, leak=8.5873e-06..8.5874e-06, source=0.93543..1, iso_in_to_out_db=101.32, iso_db=100.74..101.32, iso_out_to_in_db=100.74, ron_ohm=118.25
    follower ff_hv_hot: idd_on=-0.00014519, idd_off=-6.9893e-09, out_dc=0.59742, bus_leak=9.1524e-09, idd_on_ua=145.19, idd_off_na=6.9893, out_dc_v=0.59742, bus_leak_off_na=9.1524, gain=-0.032389, drive=4.027e-05, ugb=8.3687e+06, gain_db_300k=-0.03243, ugb_mhz=8.3687, leak=1.2902e-05..1.292e-05, source=0.93537..1, iso_in_to_out_db=97.775, iso_db=97.206..97.775, iso_out_to_in_db=97.206, ron_ohm=88.674
    follower ff_lv_cold: idd_on=-0.00012848, idd_off=-2.288e-10, out_dc=0.59791, bus_leak=3.0388e-13, idd_on_ua=128.48, idd_off_na=0.2288, out_dc_v=0.59791, bus_leak_off_na=0.00030388, gain=-0.024336, drive=3.627e-05, ugb=9.8859e+06, gain_db_300k=-0.024372, ugb_mhz=9.8859, leak=1.0475e-05..1.0475e-05, source=0.93543..1, iso_in_to_out_db=99.597, iso_db=99.017..99.597, iso_out_to_in_db=99.017, ron_ohm=147.63
    tgate sf_cold: ron_kohm=2.5673, leak=7.8929e-10..9.4314e-10, drive=1, iso_vss_db=180.51, bus_vss_leak_na=0.10303, iso_vref_db=182.06, bus_vref_leak_na=0.0013367, iso_vdd_db=182.02, bus_vdd_leak_na=-0.011679, through=7.3855e-10, source=1, iso_a_to_b_db=182.63
    tgate sf_hot: ron_kohm=2.9002, leak=8.7055e-10..3.105e-08, drive=1, iso_vss_db=150.16, bus_vss_leak_na=6.4489, iso_vref_db=181.2, bus_vref_leak_na=0.016062, iso_vdd_db=168.4, bus_vdd_leak_na=-0.78888, through=8.1458e-10, source=1, iso_a_to_b_db=181.78
    tgate fs_cold: ron_kohm=2.1911, leak=6.7026e-10..2.3484e-09, drive=1, iso_vss_db=172.59, bus_vss_leak_na=0.56788, iso_vref_db=183.46, bus_vref_leak_na=-0.00017882, iso_vdd_db=183.47, bus_vdd_leak_na=-0.0080645, through=6.2804e-10, source=1, iso_a_to_b_db=184.04
    tgate fs_hot: ron_kohm=2.6158, leak=7.5731e-10..9.2611e-08, drive=1, iso_vss_db=140.67, bus_vss_leak_na=24.193, iso_vref_db=182.41, bus_vref_leak_na=0.012053, iso_vdd_db=179.34, bus_vdd_leak_na=-0.21396, through=7.0862e-10, source=1, iso_a_to_b_db=182.99
    tgate ss_bcs_cold: ron_kohm=7.1524, leak=1.7975e-09..1.9161e-09, drive=1, iso_vss_db=174.35, bus_vss_leak_na=0.037536, iso_vref_db=174.91, bus_vref_leak_na=7.332e-05, iso_vdd_db=174.91, bus_vdd_leak_na=-0.0011776, through=1.682e-09, source=1, iso_a_to_b_db=175.48
    tgate ss_bcs_hot: ron_kohm=5.9183, leak=1.452e-09..3.3896e-08, drive=1, iso_vss_db=149.4, bus_vss_leak_na=3.1416, iso_vref_db=176.76, bus_vref_leak_na=0.0098874, iso_vdd_db=174.92, bus_vdd_leak_na=-0.099597, through=1.3586e-09, source=1, iso_a_to_b_db=177.34
    tgate ff_wcs_cold: ron_kohm=1.3423, leak=5.7324e-10..3.3985e-09, drive=1, iso_vss_db=169.37, bus_vss_leak_na=1.2863, iso_vref_db=184.83, bus_vref_leak_na=0.002655, iso_vdd_db=184.77, bus_vdd_leak_na=-0.043274, through=5.3639e-10, source=1, iso_a_to_b_db=185.41
    tgate ff_wcs_hot: ron_kohm=3.0911, leak=1.15e-09..2.7934e-07, drive=1, iso_vss_db=131.08, bus_vss_leak_na=44.803, iso_vref_db=178.79, bus_vref_leak_na=0.012804, iso_vdd_db=160.51, bus_vdd_leak_na=-1.5378, through=1.0761e-09, source=1, iso_a_to_b_db=179.36
    tgate ss_hv_cold: ron_kohm=1.9668, leak=6.6985e-10..6.8618e-10, drive=1, iso_vss_db=183.27, bus_vss_leak_na=0.03885, iso_vref_db=183.48, bus_vref_leak_na=0.00020873, iso_vdd_db=183.48, bus_vdd_leak_na=-0.0020356, through=6.2678e-10, source=1, iso_a_to_b_db=184.06
    tgate ss_hv_hot: ron_kohm=2.4587, leak=7.788e-10..1.2027e-08, drive=1, iso_vss_db=158.4, bus_vss_leak_na=3.1527, iso_vref_db=182.17, bus_vref_leak_na=0.014811, iso_vdd_db=181.23, bus_vdd_leak_na=-0.10383, through=7.2873e-10, source=1, iso_a_to_b_db=182.75
    tgate ff_hv_hot: ron_kohm=1.7463, leak=5.423e-10..1.0102e-07, drive=1, iso_vss_db=139.91, bus_vss_leak_na=44.833, iso_vref_db=185.31, bus_vref_leak_na=0.021478, iso_vdd_db=169.09, bus_vdd_leak_na=-1.5971, through=5.0744e-10, source=1, iso_a_to_b_db=185.89
    tgate ff_lv_cold: ron_kohm=2.9144, leak=8.3001e-10..7.7405e-09, drive=1, iso_vss_db=162.22, bus_vss_leak_na=1.2797, iso_vref_db=181.62, bus_vref_leak_na=0.00092229, iso_vdd_db=181.48, bus_vdd_leak_na=-0.032359, through=7.7665e-10, source=1, iso_a_to_b_db=182.2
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
    dac ff_hv_hot: i_code0=1.3938, i_code1=1.4835, i_code2=1.5732, i_code3=1.6627, i_code4=1.7523, i_code5=1.8415, i_code6=1.9308, i_code7=2.0198, span=1.4492, step_max_pct=6.4373, step_min_pct=4.6117, idd_ua=11.535, v_iref=0.47046, i_vbn_code4=3.5965, tail_error_pct=0.12958, margin_mv=56.427
    dac ff_lv_cold: i_code0=1.3469, i_code1=1.4351, i_code2=1.5233, i_code3=1.6114, i_code4=1.6995, i_code5=1.7875, i_code6=1.8756, i_code7=1.9636, span=1.4578, step_max_pct=6.5475, step_min_pct=4.6925, idd_ua=11.481, v_iref=0.55342, i_vbn_code4=3.5751, tail_error_pct=-2.8879, margin_mv=135.54
    row f0_100k_trimmed, met on the schematic: 1.02817 % (at least -2, at most 2) at fs_hot; 12 values from -0.70385 to 1.0282
    row f0_300k_trimmed, met on the schematic: 1.01286 % (at least -2, at most 2) at fs_hot; 12 values from -0.88823 to 1.0129
    row coarse_span_top, met on the schematic: 414.088 kHz (at least 300) at ss_hv_hot; 12 values from 414.09 to 636.26
    row coarse_span_bottom, met on the schematic: 53.6556 kHz (at most 100) at ff_lv_cold; 12 values from 33.712 to 53.656
    row fine_over_coarse, met on the schematic: 1.08041 (at least 1) at ff_wcs_cold; 12 values from 1.0804 to 1.331
    row q_100k, met on the schematic: 3.80779 (at least 3.2, at most 4.8) at ff_wcs_hot; 12 values from 3.8078 to 3.9324
    row q_300k, met on the schematic: 3.8489 (at least 3.2, at most 4.8) at ff_wcs_hot; 12 values from 3.8489 to 4.0369
    row gain_100k, met on the schematic: -0.487084 dB (at least -1, at most 1) at ff_wcs_hot; 12 values from -0.48708 to -0.19882
    row gain_300k, met on the schematic: -0.501773 dB (at least -1, at most 1) at ff_wcs_hot; 12 values from -0.50177 to -0.078802
    row follower_phase_margin, met on the schematic: 54.2598 deg (at least 45) at ss_bcs_cold; 12 values from 54.26 to 69.793
    row coarse_f0_span, met on the schematic: 10.1849 (at least 10) at ss_bcs_hot; 12 values from 10.185 to 10.506
    row ota_dc_gain, missed on the schematic: 185.671 (at least 200) at ff_wcs_hot; 12 values from 185.67 to 433.2, 1 outside
    row ota_excess_phase_int, missed on the schematic: 6.21526 mrad (at most 6) at ss_bcs_hot; 12 values from -3.3846 to 6.2153, 1 outside
    row ota_excess_phase_qtr, missed on the schematic: 6.2137 mrad (at most 6) at ss_bcs_hot; 12 values from -3.3847 to 6.2137, 1 outside
    row ota_input_capacitance, met on the schematic: 370.781 fF (at most 600) at ff_wcs_hot; 12 values from 346.93 to 370.78
    row ota_hd3, met on the schematic: 0.256598 % (at most 0.4) at ss_bcs_cold; 12 values from 0.14774 to 0.2566
    row array_switch_rc, met: 0.898321 ns (at most 2) at ff_wcs_hot; 12 values from 0.59847 to 0.89832
    row array_leakage_300k, met: 0.134446 uS (at most 0.2) at ff_wcs_hot; 12 values from 0.074276 to 0.13445
    row array_leakage_100k, met: 0.0600259 uS (at most 0.2) at ff_wcs_hot; 12 values from 0.032936 to 0.060026
    row follower_ugb, met on the schematic: 6.870514 MHz (at least 5) at ss_bcs_hot; 12 values from 6.8705 to 10.05
    row follower_loss, met on the schematic: -0.03596586 dB (at least -0.2) at ff_wcs_hot; 12 values from -0.035966 to -0.022585
    row follower_switch_ron, met on the schematic: 325.3698 ohm (at most 400) at ss_bcs_cold; 12 values from 65.523 to 325.37
    row follower_current, met on the schematic: 145.1858 uA (at most 200) at ff_hv_hot; 12 values from 123.56 to 145.19
    row tgate_isolation, met on the schematic: 131.077 dB (at least 40) at ff_wcs_hot; 12 values from 131.08 to 183.27
    row ota_dc_gain_out_low, missed on the schematic: 96.2375 (at least 200) at ff_wcs_hot; 12 values from 96.237 to 417.02, 3 outside
    row ota_dc_gain_out_high, met on the schematic: 207.046 (at least 200) at ff_wcs_hot; 12 values from 207.05 to 449.56
    row ota_saturation_margin, not measured: 12 of 12 runs gave no value: at sf_cold, no line 'margin_mv_int = number' was printed (only: gm_us_int, a_dc_int, a_dc_lo_int, a_dc_hi_int, a_inp_high_int, a_inp_low_int, a_inn_high_int, a_inn_low_int and 26 more); see build/sweeps/crossings/all/spec/ota/sf_cold/run.log
    row ota_fine_span, missed on the schematic: 1.15149 (at least 1.16) at ff_wcs_cold; 12 values from 1.1515 to 1.1809, 2 outside
    row ota_fine_step, missed on the schematic: 2.98692 % (at most 2.8) at ss_bcs_hot; 12 values from 2.5387 to 2.9869, 5 outside
    row dac_saturation_margin, met on the schematic: 53.4629 mV (at least 50) at ff_wcs_hot; 12 values from 53.463 to 202.78
    Not a sign-off. Schematic of bias_dac, tgate, follower, wesbiq_ctrl; runs in build/sweeps/crossings/all/spec
    ota sf_cold margins=1.0: gm_us_int=72.31, a_dc_int=424.94, a_dc_lo_int=421.83, a_dc_hi_int=427.81, a_inp_high_int=392.5, a_inp_low_int=452.86, a_inn_high_int=427.97, a_inn_low_int=413.77, phi_mrad_int=-0.18895, s_sens_int=0.41011, gm_span_int=1.1659, gm_step_max_pct_int=2.76, cin_ff_int=296.01, cout_ff_int=178.81, hd3_pct_int=0.22182, f_noise_int=4.9194, idd_ua_int=13.351, gm_us_qtr=18.077, a_dc_qtr=424.94, a_dc_lo_qtr=421.83, a_dc_hi_qtr=427.81, a_inp_high_qtr=392.49, a_inp_low_qtr=452.86, a_inn_high_qtr=427.97, a_inn_low_qtr=413.76, phi_mrad_qtr=-0.18935, s_sens_qtr=0.41012, gm_span_qtr=1.1659, gm_step_max_pct_qtr=2.7598, cin_ff_qtr=70.251 and 6 more
    ota sf_hot margins=1.0: gm_us_int=62.677, a_dc_int=294.46, a_dc_lo_int=232.04, a_dc_hi_int=304.5, a_inp_high_int=279.46, a_inp_low_int=305.33, a_inn_high_int=254.22, a_inn_low_int=301.75, phi_mrad_int=2.5124, s_sens_int=0.43809, gm_span_int=1.1735, gm_step_max_pct_int=2.864, cin_ff_int=300.48, cout_ff_int=181.16, hd3_pct_int=0.16193, f_noise_int=4.8218, idd_ua_int=13.989, gm_us_qtr=15.669, a_dc_qtr=294.45, a_dc_lo_qtr=232.04, a_dc_hi_qtr=304.5, a_inp_high_qtr=279.46, a_inp_low_qtr=305.33, a_inn_high_qtr=254.22, a_inn_low_qtr=301.75, phi_mrad_qtr=2.5119, s_sens_qtr=0.43804, gm_span_qtr=1.1735, gm_step_max_pct_qtr=2.8638, cin_ff_qtr=71.369 and 6 more
    ota fs_cold margins=1.0: gm_us_int=74.135, a_dc_int=409.03, a_dc_lo_int=407.76, a_dc_hi_int=410.14, a_inp_high_int=380.45, a_inp_low_int=433.16, a_inn_high_int=411.99, a_inn_low_int=399.1, phi_mrad_int=-0.5897, s_sens_int=0.40322, gm_span_int=1.1608, gm_step_max_pct_int=2.6807, cin_ff_int=304.44, cout_ff_int=178.65, hd3_pct_int=0.20985, f_noise_int=4.9325, idd_ua_int=13.956, gm_us_qtr=18.534, a_dc_qtr=409.02, a_dc_lo_qtr=407.76, a_dc_hi_qtr=410.13, a_inp_high_qtr=380.45, a_inp_low_qtr=433.15, a_inn_high_qtr=411.98, a_inn_low_qtr=399.1, phi_mrad_qtr=-0.59031, s_sens_qtr=0.40321, gm_span_qtr=1.1608, gm_step_max_pct_qtr=2.6805, cin_ff_qtr=72.36 and 6 more
    ota fs_hot margins=1.0: gm_us_int=64.191, a_dc_int=253.62, a_dc_lo_int=130.49, a_dc_hi_int=288.91, a_inp_high_int=233.05, a_inp_low_int=268.19, a_inn_high_int=156.39, a_inn_low_int=285.39, phi_mrad_int=2.1919, s_sens_int=0.43146, gm_span_int=1.1689, gm_step_max_pct_int=2.7944, cin_ff_int=309.45, cout_ff_int=183.7, hd3_pct_int=0.16012, f_noise_int=4.8175, idd_ua_int=14.53, gm_us_qtr=16.048, a_dc_qtr=253.62, a_dc_lo_qtr=130.49, a_dc_hi_qtr=288.9, a_inp_high_qtr=233.05, a_inp_low_qtr=268.19, a_inn_high_qtr=156.39, a_inn_low_qtr=285.38, phi_mrad_qtr=2.1911, s_sens_qtr=0.43149, gm_span_qtr=1.1689, gm_step_max_pct_qtr=2.7946, cin_ff_qtr=73.612 and 6 more
    ota ss_bcs_cold margins=1.0: gm_us_int=73.949, a_dc_int=393.06, a_dc_lo_int=397.77, a_dc_hi_int=383.14, a_inp_high_int=346.95, a_inp_low_int=434.38, a_inn_high_int=409.89, a_inn_low_int=365.42, phi_mrad_int=2.6467, s_sens_int=0.42997, gm_span_int=1.1757, gm_step_max_pct_int=2.9077, cin_ff_int=300.91, cout_ff_int=179.68, hd3_pct_int=0.26616, f_noise_int=4.9255, idd_ua_int=12.922, gm_us_qtr=18.487, a_dc_qtr=393.06, a_dc_lo_qtr=397.76, a_dc_hi_qtr=383.14, a_inp_high_qtr=346.95, a_inp_low_qtr=434.38, a_inn_high_qtr=409.89, a_inn_low_qtr=365.41, phi_mrad_qtr=2.6458, s_sens_qtr=0.42994, gm_span_qtr=1.1757, gm_step_max_pct_qtr=2.9076, cin_ff_qtr=71.852 and 6 more
    ota ss_bcs_hot margins=1.0: gm_us_int=63.759, a_dc_int=280.23, a_dc_lo_int=257.57, a_dc_hi_int=276.5, a_inp_high_int=254.8, a_inp_low_int=298.14, a_inn_high_int=269.62, a_inn_low_int=273.3, phi_mrad_int=5.4341, s_sens_int=0.44914, gm_span_int=1.1795, gm_step_max_pct_int=2.9829, cin_ff_int=313.67, cout_ff_int=181.97, hd3_pct_int=0.24857, f_noise_int=4.8476, idd_ua_int=13.589, gm_us_qtr=15.94, a_dc_qtr=280.23, a_dc_lo_qtr=257.57, a_dc_hi_qtr=276.5, a_inp_high_qtr=254.79, a_inp_low_qtr=298.14, a_inn_high_qtr=269.62, a_inn_low_qtr=273.3, phi_mrad_qtr=5.4327, s_sens_qtr=0.44915, gm_span_qtr=1.1795, gm_step_max_pct_qtr=2.9832, cin_ff_qtr=75.043 and 6 more
    ota ff_wcs_cold margins=1.0: gm_us_int=72.424, a_dc_int=427.28, a_dc_lo_int=416.99, a_dc_hi_int=434.3, a_inp_high_int=408.46, a_inp_low_int=442.29, a_inn_high_int=419.55, a_inn_low_int=428.34, phi_mrad_int=-3.9869, s_sens_int=0.38461, gm_span_int=1.152, gm_step_max_pct_int=2.5466, cin_ff_int=299.46, cout_ff_int=177.79, hd3_pct_int=0.18023, f_noise_int=4.9435, idd_ua_int=14.377, gm_us_qtr=18.106, a_dc_qtr=427.27, a_dc_lo_qtr=416.98, a_dc_hi_qtr=434.29, a_inp_high_qtr=408.45, a_inp_low_qtr=442.28, a_inn_high_qtr=419.54, a_inn_low_qtr=428.33, phi_mrad_qtr=-3.9871, s_sens_qtr=0.3846, gm_span_qtr=1.152, gm_step_max_pct_qtr=2.5466, cin_ff_qtr=70.74 and 6 more
    ota ff_wcs_hot margins=1.0: gm_us_int=62.582, a_dc_int=201.1, a_dc_lo_int=88.904, a_dc_hi_int=246.84, a_inp_high_int=175.27, a_inp_low_int=220.42, a_inn_high_int=108.07, a_inn_low_int=243.74, phi_mrad_int=-0.16844, s_sens_int=0.4041, gm_span_int=1.1569, gm_step_max_pct_int=2.6527, cin_ff_int=323.46, cout_ff_int=191.09, hd3_pct_int=0.2113, f_noise_int=4.79, idd_ua_int=14.794, gm_us_qtr=15.646, a_dc_qtr=201.1, a_dc_lo_qtr=88.904, a_dc_hi_qtr=246.83, a_inp_high_qtr=175.27, a_inp_low_qtr=220.42, a_inn_high_qtr=108.07, a_inn_low_qtr=243.73, phi_mrad_qtr=-0.16993, s_sens_qtr=0.40407, gm_span_qtr=1.1569, gm_step_max_pct_qtr=2.6528, cin_ff_qtr=76.739 and 6 more
    ota ss_hv_cold margins=1.0: gm_us_int=68.781, a_dc_int=461.56, a_dc_lo_int=451.48, a_dc_hi_int=472.56, a_inp_high_int=435.22, a_inp_low_int=483.72, a_inn_high_int=455.06, a_inn_low_int=461.05, phi_mrad_int=-3.1268, s_sens_int=0.39936, gm_span_int=1.1626, gm_step_max_pct_int=2.7114, cin_ff_int=292.13, cout_ff_int=179.51, hd3_pct_int=0.20297, f_noise_int=4.9981, idd_ua_int=13.064, gm_us_qtr=17.195, a_dc_qtr=461.55, a_dc_lo_qtr=451.47, a_dc_hi_qtr=472.55, a_inp_high_qtr=435.22, a_inp_low_qtr=483.71, a_inn_high_qtr=455.05, a_inn_low_qtr=461.04, phi_mrad_qtr=-3.1271, s_sens_qtr=0.39931, gm_span_qtr=1.1626, gm_step_max_pct_qtr=2.7111, cin_ff_qtr=68.907 and 6 more
    ota ss_hv_hot margins=1.0: gm_us_int=59.892, a_dc_int=316.98, a_dc_lo_int=280.66, a_dc_hi_int=329.12, a_inp_high_int=306.25, a_inp_low_int=324.65, a_inn_high_int=291.6, a_inn_low_int=327.14, phi_mrad_int=-0.14946, s_sens_int=0.42766, gm_span_int=1.1703, gm_step_max_pct_int=2.8183, cin_ff_int=296.82, cout_ff_int=181.86, hd3_pct_int=0.1491, f_noise_int=4.8733, idd_ua_int=13.73, gm_us_qtr=14.973, a_dc_qtr=316.98, a_dc_lo_qtr=280.65, a_dc_hi_qtr=329.12, a_inp_high_qtr=306.25, a_inp_low_qtr=324.65, a_inn_high_qtr=291.6, a_inn_low_qtr=327.13, phi_mrad_qtr=-0.14989, s_sens_qtr=0.42767, gm_span_qtr=1.1703, gm_step_max_pct_qtr=2.8181, cin_ff_qtr=70.08 and 6 more
    ota ff_hv_hot margins=1.0: gm_us_int=67.699, a_dc_int=222.1, a_dc_lo_int=91.913, a_dc_hi_int=296.58, a_inp_high_int=200.08, a_inp_low_int=238.26, a_inn_high_int=112.94, a_inn_low_int=289.81, phi_mrad_int=4.0221, s_sens_int=0.44406, gm_span_int=1.1729, gm_step_max_pct_int=2.8481, cin_ff_int=302.18, cout_ff_int=183.12, hd3_pct_int=0.16989, f_noise_int=4.7762, idd_ua_int=14.9, gm_us_qtr=16.925, a_dc_qtr=222.1, a_dc_lo_qtr=91.913, a_dc_hi_qtr=296.58, a_inp_high_qtr=200.08, a_inp_low_qtr=238.26, a_inn_high_qtr=112.94, a_inn_low_qtr=289.81, phi_mrad_qtr=4.022, s_sens_qtr=0.44409, gm_span_qtr=1.1729, gm_step_max_pct_qtr=2.8479, cin_ff_qtr=72.17 and 6 more
    ota ff_lv_cold margins=1.0: gm_us_int=78.194, a_dc_int=364.96, a_dc_lo_int=368.44, a_dc_hi_int=353.52, a_inp_high_int=327.14, a_inp_low_int=397.7, a_inn_high_int=378.18, a_inn_low_int=341.37, phi_mrad_int=2.0209, s_sens_int=0.41567, gm_span_int=1.1648, gm_step_max_pct_int=2.7404, cin_ff_int=309.02, cout_ff_int=178.32, hd3_pct_int=0.23575, f_noise_int=4.8463, idd_ua_int=14.23, gm_us_qtr=19.548, a_dc_qtr=364.96, a_dc_lo_qtr=368.44, a_dc_hi_qtr=353.52, a_inp_high_qtr=327.14, a_inp_low_qtr=397.69, a_inn_high_qtr=378.18, a_inn_low_qtr=341.37, phi_mrad_qtr=2.0201, s_sens_qtr=0.41569, gm_span_qtr=1.1648, gm_step_max_pct_qtr=2.7404, cin_ff_qtr=73.881 and 6 more
    row ota_dc_gain, met on the schematic: 201.098 (at least 200) at ff_wcs_hot margins=1.0; 12 values from 201.1 to 461.56
    row ota_excess_phase_int, met on the schematic: 5.43413 mrad (at most 6) at ss_bcs_hot margins=1.0; 12 values from -3.9869 to 5.4341
    row ota_excess_phase_qtr, met on the schematic: 5.4327 mrad (at most 6) at ss_bcs_hot margins=1.0; 12 values from -3.9871 to 5.4327
    row ota_input_capacitance, met on the schematic: 323.457 fF (at most 600) at ff_wcs_hot margins=1.0; 12 values from 292.13 to 323.46
    row ota_hd3, met on the schematic: 0.266163 % (at most 0.4) at ss_bcs_cold margins=1.0; 12 values from 0.1491 to 0.26616
    row ota_dc_gain_out_low, missed on the schematic: 88.9042 (at least 200) at ff_wcs_hot margins=1.0; 12 values from 88.904 to 451.48, 3 outside
    row ota_dc_gain_out_high, met on the schematic: 246.835 (at least 200) at ff_wcs_hot margins=1.0; 12 values from 246.84 to 472.56
    row ota_saturation_margin, missed on the schematic: -92.2296 mV (at least 50) at ff_wcs_hot margins=1.0; 12 values from -92.23 to 15.533, 12 outside
    row ota_fine_span, missed on the schematic: 1.15197 (at least 1.16) at ff_wcs_cold margins=1.0; 12 values from 1.152 to 1.1795, 2 outside
    row ota_fine_step, missed on the schematic: 2.98294 % (at most 2.8) at ss_bcs_hot margins=1.0; 12 values from 2.5466 to 2.9829, 5 outside
    Not a sign-off. Schematic of ota_quarter, bias_dac; runs in build/sweeps/crossings/margins/spec

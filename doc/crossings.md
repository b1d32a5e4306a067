# Crossing runs

Each block's shortest bench runs once at the crossings that the supply, temperature and passive ranges allow beside the signed-off corners: fast and hot at low supply, slow and cold, and the passives against the transistors. The runs are made by `python3 benches/crossings.py` through `signoff sim benches/crossings.toml`, on the schematics with `ota` and `integ1` extracted (C only), without mismatch. A figure is judged against the rows of `signoff/madrona.limits.toml` and `signoff/madrona.toml` that hold at that corner; a run that fails or prints no figure is listed as failed.

## Corners

| corner | process | VDD (V) | temperature (C) | res, cap |
|---|---|---|---|---|
| ff_hot_low | ff | 1.62 | 125 | typical |
| ss_cold | ss | 1.62 | -40 | high, high |
| ss_res_low | ss | 1.62 | -40 | low, low |
| ff_res_high | ff | 1.98 | -40 | high, high |

## Benches

| bench | what it measures |
|---|---|
| startup | bias start-up after a 10 us and a 2 ms supply ramp, against the live operating point |
| vcm | common-mode buffer loop gain and settling on the chip's load |
| comparator | offset by binary search (offset_mv, INP - INN at the trip point) and the time from LAT rising to both Y and YB past half supply for 1 mV beyond the trip point (decide_ns), against the time the SR latch accepts a decision (window_ns, LAT rising to WIN falling) |
| switches | on-resistance of each lvt transmission gate over 0.3..0.9 V, worst value and max/min ratio; plain4 is a gate of plain devices kept as a reference |
| phases | non-overlap gaps, early-phase lead and the comparator's window, the phase generator loaded by the whole modulator (18.5 us) |
| ota | the OTA's own DC gain with its clocked SC common-mode feedback, closed at DC (benches/ota_alone.sp) |
| integ1_alone | Cfb1/Cint1 a side by charge transfer through the cell's own switches (benches/integ1_alone.sp) |

## Results

| bench | corner | figures | verdict |
|---|---|---|---|
| startup | ff_hot_low | iota1_ua = 12.01<br>iota2_ua = 6.006<br>ivcm_ua = 6.006<br>isup_bias_ua = 18.55<br>start_us = 0<br>start_slow_us = 0<br>final_err_pct = 0.0001421 | pass |
| startup | ss_cold | iota1_ua = 7.051<br>iota2_ua = 3.525<br>ivcm_ua = 3.525<br>isup_bias_ua = 10.82<br>start_us = 0.925<br>start_slow_us = 0<br>final_err_pct = 0.006779 | pass |
| startup | ss_res_low | iota1_ua = 10.57<br>iota2_ua = 5.285<br>ivcm_ua = 5.285<br>isup_bias_ua = 16.17<br>start_us = 0.875<br>start_slow_us = 0<br>final_err_pct = 0.007136 | pass |
| startup | ff_res_high | iota1_ua = 6.867<br>iota2_ua = 3.433<br>ivcm_ua = 3.433<br>isup_bias_ua = 10.86<br>start_us = 0<br>start_slow_us = 0<br>final_err_pct = 0.0003968 | pass |
| vcm | ff_hot_low | ugf_hz = 1.479e+05<br>t0_db = 34.43<br>vcm_avg = 0.6008<br>ivdd_vcm = -1.846e-05<br>ivdd_bias = -4.258e-05<br>vcm_max = 0.6245<br>vcm_min = 0.5755<br>isup_vcm_ua = 18.46<br>vcm_spike_mv = 48.94<br>vcm_v = 0.6008<br>vcm_at_end = 0.6004..0.6007<br>vcm_phase_err_mv = 0.3642<br>vcm_err_mv = 0.7685<br>pm_deg_0 = 90.7<br>pm_deg = 90.7 | pass |
| vcm | ss_cold | ugf_hz = 1.363e+05<br>t0_db = 42.94<br>vcm_avg = 0.6008<br>ivdd_vcm = -1.016e-05<br>ivdd_bias = -2.492e-05<br>vcm_max = 0.6226<br>vcm_min = 0.5779<br>isup_vcm_ua = 10.16<br>vcm_spike_mv = 44.74<br>vcm_v = 0.6008<br>vcm_at_end = 0.6005..0.6008<br>vcm_phase_err_mv = 0.3313<br>vcm_err_mv = 0.835<br>pm_deg_0 = 89.99<br>pm_deg = 89.99 | pass |
| vcm | ss_res_low | ugf_hz = 2.04e+05<br>t0_db = 43.07<br>vcm_avg = 0.6007<br>ivdd_vcm = -1.501e-05<br>ivdd_bias = -3.731e-05<br>vcm_max = 0.6267<br>vcm_min = 0.5729<br>isup_vcm_ua = 15.02<br>vcm_spike_mv = 53.86<br>vcm_v = 0.6007<br>vcm_at_end = 0.6003..0.6006<br>vcm_phase_err_mv = 0.3792<br>vcm_err_mv = 0.6801<br>pm_deg_0 = 89.92<br>pm_deg = 89.92 | pass |
| vcm | ff_res_high | ugf_hz = 1.329e+05<br>t0_db = 42.35<br>vcm_avg = 0.6008<br>ivdd_vcm = -1.075e-05<br>ivdd_bias = -2.459e-05<br>vcm_max = 0.6224<br>vcm_min = 0.5778<br>isup_vcm_ua = 10.75<br>vcm_spike_mv = 44.65<br>vcm_v = 0.6008<br>vcm_at_end = 0.6004..0.6007<br>vcm_phase_err_mv = 0.3461<br>vcm_err_mv = 0.7486<br>pm_deg_0 = 90.08<br>pm_deg = 90.08 | pass |
| comparator | ff_hot_low | offset_mv = -0.01562<br>decide_pos_ns = 1.367<br>decide_neg_ns = 1.37<br>decide_ns = 1.37<br>window_ns = 6.283 | no row |
| comparator | ss_cold | offset_mv = 0.01562<br>decide_pos_ns = 2.01<br>decide_neg_ns = 1.96<br>decide_ns = 2.01<br>window_ns = 9.228 | no row |
| comparator | ss_res_low | offset_mv = 0.01562<br>decide_pos_ns = 2.014<br>decide_neg_ns = 1.961<br>decide_ns = 2.014<br>window_ns = 5.706 | no row |
| comparator | ff_res_high | offset_mv = 0.01562<br>decide_pos_ns = 0.9686<br>decide_neg_ns = 1.017<br>decide_ns = 1.017<br>window_ns = 8.349 | no row |
| switches | ff_hot_low | ron_max_tg4_ohm = 1186<br>ron_ratio_tg4 = 3.614<br>ron_max_tg2_ohm = 2400<br>ron_ratio_tg2 = 3.531<br>ron_max_tg1_ohm = 4842<br>ron_ratio_tg1 = 3.543<br>ron_max_tg05_ohm = 9776<br>ron_ratio_tg05 = 3.403<br>ron_max_plain4_ohm = 7224<br>ron_ratio_plain4 = 19.96 | no row |
| switches | ss_cold | ron_max_tg4_ohm = 5909<br>ron_ratio_tg4 = 22.16<br>ron_max_tg2_ohm = 1.31e+04<br>ron_ratio_tg2 = 23.26<br>ron_max_tg1_ohm = 2.844e+04<br>ron_ratio_tg1 = 23.19<br>ron_max_tg05_ohm = 6.792e+04<br>ron_ratio_tg05 = 23.4<br>ron_max_plain4_ohm = 1.023e+06<br>ron_ratio_plain4 = 3193 | no row |
| switches | ss_res_low | ron_max_tg4_ohm = 5909<br>ron_ratio_tg4 = 22.16<br>ron_max_tg2_ohm = 1.31e+04<br>ron_ratio_tg2 = 23.26<br>ron_max_tg1_ohm = 2.844e+04<br>ron_ratio_tg1 = 23.19<br>ron_max_tg05_ohm = 6.792e+04<br>ron_ratio_tg05 = 23.4<br>ron_max_plain4_ohm = 1.023e+06<br>ron_ratio_plain4 = 3193 | no row |
| switches | ff_res_high | ron_max_tg4_ohm = 285.7<br>ron_ratio_tg4 = 1.603<br>ron_max_tg2_ohm = 598.5<br>ron_ratio_tg2 = 1.645<br>ron_max_tg1_ohm = 1238<br>ron_ratio_tg1 = 1.646<br>ron_max_tg05_ohm = 2569<br>ron_ratio_tg05 = 1.57<br>ron_max_plain4_ohm = 438<br>ron_ratio_plain4 = 2.472 | no row |
| phases | ff_hot_low | p1_off = 1.75e-05<br>p1b_off = 1.75e-05<br>p2_on = 1.752e-05<br>p2b_on = 1.752e-05<br>lat_up = 1.751e-05<br>p1_mid = 1.75e-05<br>p1e_mid = 1.75e-05<br>p2_off = 1.801e-05<br>p2b_off = 1.801e-05<br>p1_on = 1.802e-05<br>p1b_on = 1.802e-05<br>p2_mid = 1.801e-05<br>p2e_mid = 1.8e-05<br>gap12_ns = 13.4<br>gap21_ns = 12.74<br>gap_ns = 12.74<br>lead1_ns = 4.3<br>lead2_ns = 4.45<br>lead_ns = 4.3<br>window_ns = 13.29 | pass |
| phases | ss_cold | p1_off = 1.751e-05<br>p1b_off = 1.751e-05<br>p2_on = 1.752e-05<br>p2b_on = 1.752e-05<br>lat_up = 1.751e-05<br>p1_mid = 1.751e-05<br>p1e_mid = 1.75e-05<br>p2_off = 1.801e-05<br>p2b_off = 1.801e-05<br>p1_on = 1.802e-05<br>p1b_on = 1.802e-05<br>p2_mid = 1.801e-05<br>p2e_mid = 1.8e-05<br>gap12_ns = 14.74<br>gap21_ns = 15.1<br>gap_ns = 14.74<br>lead1_ns = 5<br>lead2_ns = 5.06<br>lead_ns = 5<br>window_ns = 14.55 | pass |
| phases | ss_res_low | p1_off = 1.751e-05<br>p1b_off = 1.751e-05<br>p2_on = 1.752e-05<br>p2b_on = 1.752e-05<br>lat_up = 1.751e-05<br>p1_mid = 1.751e-05<br>p1e_mid = 1.75e-05<br>p2_off = 1.801e-05<br>p2b_off = 1.801e-05<br>p1_on = 1.802e-05<br>p1b_on = 1.802e-05<br>p2_mid = 1.801e-05<br>p2e_mid = 1.8e-05<br>gap12_ns = 15.11<br>gap21_ns = 14.92<br>gap_ns = 14.92<br>lead1_ns = 5<br>lead2_ns = 4.96<br>lead_ns = 4.96<br>window_ns = 14.93 | pass |
| phases | ff_res_high | p1_off = 1.75e-05<br>p1b_off = 1.75e-05<br>p2_on = 1.751e-05<br>p2b_on = 1.751e-05<br>lat_up = 1.75e-05<br>p1_mid = 1.75e-05<br>p1e_mid = 1.75e-05<br>p2_off = 1.8e-05<br>p2b_off = 1.8e-05<br>p1_on = 1.801e-05<br>p1b_on = 1.801e-05<br>p2_mid = 1.8e-05<br>p2e_mid = 1.8e-05<br>gap12_ns = 7.29<br>gap21_ns = 7.24<br>gap_ns = 7.24<br>lead1_ns = 2.34<br>lead2_ns = 2.28<br>lead_ns = 2.28<br>window_ns = 7.19 | pass |
| ota | ff_hot_low | vod_p1a = 0.09998<br>vid_p1a = 2.164e-05<br>vod_p1b = -0.09998<br>vid_p1b = -2.173e-05<br>vod_p2a = 0.09998<br>vid_p2a = 2.163e-05<br>vod_p2b = -0.09998<br>vid_p2b = -2.172e-05<br>vcm_out = 0.5518<br>vcm_outn = 0.6517<br>gain_p1_db = 73.28<br>gain_p2_db = 73.28<br>gain_db = 73.28<br>out_cm_v = 0.6017 | pass |
| ota | ss_cold | vod_p1a = 0.09998<br>vid_p1a = 1.566e-05<br>vod_p1b = -0.09998<br>vid_p1b = -1.566e-05<br>vod_p2a = 0.09998<br>vid_p2a = 1.566e-05<br>vod_p2b = -0.09998<br>vid_p2b = -1.566e-05<br>vcm_out = 0.5488<br>vcm_outn = 0.6488<br>gain_p1_db = 76.1<br>gain_p2_db = 76.1<br>gain_db = 76.1<br>out_cm_v = 0.5988 | pass |
| ota | ss_res_low | vod_p1a = 0.09998<br>vid_p1a = 1.566e-05<br>vod_p1b = -0.09998<br>vid_p1b = -1.566e-05<br>vod_p2a = 0.09998<br>vid_p2a = 1.566e-05<br>vod_p2b = -0.09998<br>vid_p2b = -1.566e-05<br>vcm_out = 0.5488<br>vcm_outn = 0.6488<br>gain_p1_db = 76.1<br>gain_p2_db = 76.1<br>gain_db = 76.1<br>out_cm_v = 0.5988 | pass |
| ota | ff_res_high | vod_p1a = 0.09998<br>vid_p1a = 1.593e-05<br>vod_p1b = -0.09998<br>vid_p1b = -1.593e-05<br>vod_p2a = 0.09998<br>vid_p2a = 1.593e-05<br>vod_p2b = -0.09998<br>vid_p2b = -1.593e-05<br>vcm_out = 0.5516<br>vcm_outn = 0.6516<br>gain_p1_db = 75.95<br>gain_p2_db = 75.95<br>gain_db = 75.95<br>out_cm_v = 0.6016 | pass |
| integ1_alone | ff_hot_low | n0 = 0.5997<br>n1 = 0.6581<br>n2 = 0.5966<br>p0 = 0.5998<br>p1 = 0.5382<br>p2 = 0.5964<br>vr = 1.2<br>vc = 0.6<br>vs = 3.052e-09<br>step_up_a_mv = 14.59<br>step_down_a_mv = -15.37<br>ratio = 0.02494..0.02497 | pass |
| integ1_alone | ss_cold | n0 = 0.5996<br>n1 = 0.6579<br>n2 = 0.5949<br>p0 = 0.5996<br>p1 = 0.5368<br>p2 = 0.5951<br>vr = 1.2<br>vc = 0.6<br>vs = 4.664e-11<br>step_up_a_mv = 14.58<br>step_down_a_mv = -15.74<br>ratio = 0.02525..0.02526 | pass |
| integ1_alone | ss_res_low | n0 = 0.5994<br>n1 = 0.6558<br>n2 = 0.5936<br>p0 = 0.5995<br>p1 = 0.5375<br>p2 = 0.5939<br>vr = 1.2<br>vc = 0.6<br>vs = 4.529e-11<br>step_up_a_mv = 14.09<br>step_down_a_mv = -15.54<br>ratio = 0.02468..0.0247 | pass |
| integ1_alone | ff_res_high | n0 = 0.5991<br>n1 = 0.6559<br>n2 = 0.5914<br>p0 = 0.5992<br>p1 = 0.5348<br>p2 = 0.5917<br>vr = 1.2<br>vc = 0.6<br>vs = 4.241e-11<br>step_up_a_mv = 14.19<br>step_down_a_mv = -16.12<br>ratio = 0.02525..0.02525 | pass |

## Not run

| bench | reason |
|---|---|
| ota1 | too long: the whole modulator runs a settled clocked transient before the AC |
| ota2 | too long: the whole modulator runs a settled clocked transient before the AC |
| static | too long: three 291 us records of the whole modulator |

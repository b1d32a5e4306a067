# Crossing runs

Each block's shortest bench runs once at the crossings that the supply, temperature and passive ranges allow beside the signed-off corners: fast and hot at low supply, slow and cold, and the passives against the transistors. The runs are made by `python3 benches/crossings.py` through `signoff sim benches/crossings.toml`, on the schematics with `ota` and `integ1` extracted (C only), without mismatch. A figure is judged against the rows of `signoff/madrona.limits.toml`, `signoff/madrona.toml`, `signoff/ota.toml` and `signoff/integ1.toml` that hold at that corner. Rows drawn over mismatch samples are not judged here. A run that fails or prints no figure is listed as failed.

Run by `make crossings` on 2026-12-23 23:29 UTC, on the tree of commit a6313be with uncommitted changes.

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
| phases | non-overlap gaps, early-phase lead, the comparator's decision window (window_ns, LAT rising to WIN falling) and the self-test's force and precharge windows, the phase generator loaded by the whole modulator (19.6 us) |
| sttimer | the self-test's force-window timer alone on ideal phases: windows, held voltage, comparator delay, edges of OPEN a cycle and supply current with EN low and high |
| comparator | offset by binary search (offset_mv, INP - INN at the trip point) and the time from LAT rising to both Y and YB past half supply for 1 mV beyond the trip point (decide_ns) |
| trim_step | the trim array alone between ideal integrators: each bit's charge in both signs, full scale, mean step and DNL, without mismatch (benches/trim_step.sp) |
| switches | on-resistance of each lvt transmission gate over 0.3..0.9 V, worst value and max/min ratio; plain4 is a gate of plain devices kept as a reference |
| ota | the OTA's own DC gain with its clocked SC common-mode feedback, closed at DC (benches/ota_alone.sp) |
| integ1_alone | Cfb1/Cint1 a side by charge transfer through the cell's own switches (benches/integ1_alone.sp) |
| ota1 | first integrator's loop gain and phase margin, differential and common mode, in both phases, about the operating point of a 16-cycle transient of the whole modulator |
| ota2 | second integrator's loop gain and phase margin, as ota1; integ2's only bench |

## Misses

None: every figure with a row meets it at every crossing.

These figures meet their rows with less than a quarter of the limit (or of the band) to spare:

| bench | corner | figure | value | limit | room |
|---|---|---|---|---|---|
| phases | ff_hot_low | force_hi_ns | 349.3 | max 400 | 13% |
| phases | ss_cold | force_hi_ns | 346.1 | max 400 | 13% |
| phases | ss_res_low | force_hi_ns | 346 | max 400 | 14% |
| phases | ff_res_high | gap_ns | 5.6 | min 5 | 12% |
| phases | ff_res_high | window_ns | 5.56 | min 5 | 11% |
| phases | ff_res_high | force_hi_ns | 345.2 | max 400 | 14% |
| integ1_alone | ss_cold | ratio | 0.02525..0.02526 | min 0.0245 max 0.0255 | 24% |
| integ1_alone | ss_res_low | ratio | 0.02468..0.0247 | min 0.0245 max 0.0255 | 18% |
| integ1_alone | ff_res_high | ratio | 0.02525..0.02525 | min 0.0245 max 0.0255 | 24% |
| ota2 | ff_hot_low | pm_deg | 67.85 | min 60 | 13% |
| ota2 | ff_hot_low | cm_pm_deg | 69.12 | min 60 | 15% |
| ota2 | ss_cold | pm_deg | 67.32 | min 60 | 12% |
| ota2 | ss_cold | cm_pm_deg | 69.29 | min 60 | 15% |
| ota2 | ss_res_low | pm_deg | 64.93 | min 60 | 8% |
| ota2 | ss_res_low | cm_pm_deg | 69.47 | min 60 | 16% |
| ota2 | ff_res_high | pm_deg | 67.72 | min 60 | 13% |
| ota2 | ff_res_high | cm_pm_deg | 68.86 | min 60 | 15% |

## Comparator decision against the decision window

The comparator's slowest decision for 1 mV (`comparator.decide_ns`) is set against the phase generator's window at the same corner (`phases.window_ns`, LAT rising to WIN falling). It must take at most 50% of the window, so that a decision twice as slow still sets the SR latch before WIN falls. This is a check of the crossing runs, not a row of the specification.

| corner | decide (ns) | window (ns) | slack (ns) | share of the window | verdict |
|---|---|---|---|---|---|
| ff_hot_low | 1.53 | 10.3 | 8.76 | 15% | pass |
| ss_cold | 2.19 | 12.1 | 9.9 | 18% | pass |
| ss_res_low | 2.19 | 12.1 | 9.9 | 18% | pass |
| ff_res_high | 1.15 | 5.56 | 4.41 | 21% | pass |

## Trim array without mismatch

The run holds no mismatch, so its DNL is the array's systematic part, which the mismatch of `trim_dnl` adds to. It is held to that row's limits on its own. The mean step follows the MIM corner, which the trim procedure reads on each die.

| corner | mean step (fF) | DNL (fF) | limit (fF) | verdict |
|---|---|---|---|---|
| ff_hot_low | 10.04 | -0.0042 | -2.5..2.5 | pass |
| ss_cold | 12.16 | 0 | -2.5..2.5 | pass |
| ss_res_low | 8.19 | 0 | -2.5..2.5 | pass |
| ff_res_high | 12.16 | 0 | -2.5..2.5 | pass |

## Mid-rail gates at slow, cold and low supply (R5)

Each lvt transmission gate of the cells is swept over 0.3..0.9 V of signal with its gates at the rails. The worst on-resistance over the crossings is below, with the corner that gave it.

| gate | n / p width | where | worst on-resistance | max / min over the sweep | corner |
|---|---|---|---|---|---|
| tg4 | 4 / 4 um | integ1: electrode gates into SA/SB, Cint1's output gates | 5.91 kohm | 22.2 | ss_cold |
| tg2 | 2 / 2 um | integ1: SA/SB to VCM; integ2: sampling gates | 13.1 kohm | 23.3 | ss_cold |
| tg1 | 1 / 1 um | integ1: autozero, reset, Cfb1 to VCM and its steering; integ2: Cs2 to VCM, Cfb2, reset; ota: SC CMFB; trim: TP to VCM | 28.4 kohm | 23.2 | ss_cold |
| tgsel | 0.42 / 0.84 um | trim: select gates of bits 0..2 (bits 3 and 4 use 1 / 2 um) | 47.6 kohm | 12.9 | ss_cold |
| plain4 | 4 / 4 um | reference of plain devices, not used on a mid-rail node | 1.02 Mohm | 3.19e+03 | ss_cold |

The worst on-resistance of a gate in use is tgsel's 47.6 kohm at ss_cold.

In a phase of 480 ns, a capacitor charged from an ideal source through gates in series is left with exp(-T/tau) of its step. Every gate is taken at its worst point of the sweep. Cint1's figure is a bound, since OTA1 drives it through the gate with the summing node's capacitance in series.

| network | gates | on-resistance | tau (ns) | T / tau | unsettled |
|---|---|---|---|---|---|
| Cint1, 10 pF, behind its output gate | tg4 | 5.91 kohm | 59.1 | 8.12 | 0.0003 |
| Cfb1a or Cfb1b, 0.25 pF, behind its gate to VCM and its steering gate | tg1 + tg1 | 56.9 kohm | 14.2 | 33.8 | 2.2e-15 |
| Cs2, 4 pF, sampling v1 behind its input gate and its gate to VCM | tg2 + tg1 | 41.5 kohm | 166 | 2.89 | 0.056 |

At the worst point the 10 pF / 0.25 pF network is left with 0.0003 of its step. The sensor's charge and the feedback charge reach Cint1 through the same output gate, so what is left scales the first integrator's gain, which the second-order loop tolerates, and not the ratio of input to feedback that sets the reading. Cs2's 0.056 likewise scales the second integrator's gain, which moves the loop's noise shaping a little and leaves the reading alone. These are bounds, because v1 and the summing nodes stay close to 0.6 V while each gate's on-resistance spans the max / min ratio above over the sweep.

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
| phases | ff_hot_low | p1_off = 1.75e-05<br>p1b_off = 1.75e-05<br>p2_on = 1.752e-05<br>p2b_on = 1.752e-05<br>lat_up = 1.75e-05<br>win_off = 1.752e-05<br>p1_mid = 1.75e-05<br>p14_off = 1.75e-05<br>p14b_off = 1.75e-05<br>p23_off = 1.75e-05<br>p23b_off = 1.75e-05<br>p1e_mid = 1.75e-05<br>p2_off = 1.801e-05<br>p2b_off = 1.801e-05<br>p1_on = 1.802e-05<br>p1b_on = 1.802e-05<br>p2_mid = 1.801e-05<br>p2e_mid = 1.8e-05<br>gap12_ns = 11.54<br>gap21_ns = 11.85<br>gap_ns = 11.54<br>lead1_ns = 2.86<br>lead2_ns = 3.15<br>lead_ns = 2.86<br>window_ns = 10.29<br>a14_on = 1.702e-05<br>a23_on = 1.737e-05<br>a23_off = 1.75e-05<br>b23_on = 1.902e-05<br>b14_on = 1.936e-05<br>b14_off = 1.95e-05<br>force14_ns = 349.3<br>force23_ns = 344.7<br>force_lo_ns = 344.7<br>force_hi_ns = 349.3<br>precharge14_ns = 138.1<br>precharge23_ns = 142.7<br>precharge_ns = 138.1 | pass |
| phases | ss_cold | p1_off = 1.751e-05<br>p1b_off = 1.751e-05<br>p2_on = 1.752e-05<br>p2b_on = 1.752e-05<br>lat_up = 1.751e-05<br>win_off = 1.752e-05<br>p1_mid = 1.751e-05<br>p14_off = 1.751e-05<br>p14b_off = 1.751e-05<br>p23_off = 1.751e-05<br>p23b_off = 1.751e-05<br>p1e_mid = 1.75e-05<br>p2_off = 1.801e-05<br>p2b_off = 1.801e-05<br>p1_on = 1.802e-05<br>p1b_on = 1.802e-05<br>p2_mid = 1.801e-05<br>p2e_mid = 1.8e-05<br>gap12_ns = 13.32<br>gap21_ns = 13.48<br>gap_ns = 13.32<br>lead1_ns = 4.14<br>lead2_ns = 4.17<br>lead_ns = 4.14<br>window_ns = 12.09<br>a14_on = 1.702e-05<br>a23_on = 1.737e-05<br>a23_off = 1.751e-05<br>b23_on = 1.902e-05<br>b14_on = 1.937e-05<br>b14_off = 1.951e-05<br>force14_ns = 346<br>force23_ns = 346.1<br>force_lo_ns = 346<br>force_hi_ns = 346.1<br>precharge14_ns = 139.2<br>precharge23_ns = 139.2<br>precharge_ns = 139.2 | pass |
| phases | ss_res_low | p1_off = 1.751e-05<br>p1b_off = 1.751e-05<br>p2_on = 1.752e-05<br>p2b_on = 1.752e-05<br>lat_up = 1.751e-05<br>win_off = 1.752e-05<br>p1_mid = 1.751e-05<br>p14_off = 1.751e-05<br>p14b_off = 1.751e-05<br>p23_off = 1.751e-05<br>p23b_off = 1.751e-05<br>p1e_mid = 1.75e-05<br>p2_off = 1.801e-05<br>p2b_off = 1.801e-05<br>p1_on = 1.802e-05<br>p1b_on = 1.802e-05<br>p2_mid = 1.801e-05<br>p2e_mid = 1.8e-05<br>gap12_ns = 13.67<br>gap21_ns = 13.47<br>gap_ns = 13.47<br>lead1_ns = 4.16<br>lead2_ns = 4.17<br>lead_ns = 4.16<br>window_ns = 12.09<br>a14_on = 1.702e-05<br>a23_on = 1.737e-05<br>a23_off = 1.751e-05<br>b23_on = 1.902e-05<br>b14_on = 1.937e-05<br>b14_off = 1.951e-05<br>force14_ns = 346<br>force23_ns = 344.3<br>force_lo_ns = 344.3<br>force_hi_ns = 346<br>precharge14_ns = 139.3<br>precharge23_ns = 141.1<br>precharge_ns = 139.3 | pass |
| phases | ff_res_high | p1_off = 1.75e-05<br>p1b_off = 1.75e-05<br>p2_on = 1.751e-05<br>p2b_on = 1.751e-05<br>lat_up = 1.75e-05<br>win_off = 1.751e-05<br>p1_mid = 1.75e-05<br>p14_off = 1.75e-05<br>p14b_off = 1.75e-05<br>p23_off = 1.75e-05<br>p23b_off = 1.75e-05<br>p1e_mid = 1.75e-05<br>p2_off = 1.8e-05<br>p2b_off = 1.8e-05<br>p1_on = 1.801e-05<br>p1b_on = 1.801e-05<br>p2_mid = 1.8e-05<br>p2e_mid = 1.8e-05<br>gap12_ns = 6.38<br>gap21_ns = 5.6<br>gap_ns = 5.6<br>lead1_ns = 1.69<br>lead2_ns = 1.86<br>lead_ns = 1.69<br>window_ns = 5.56<br>a14_on = 1.701e-05<br>a23_on = 1.735e-05<br>a23_off = 1.75e-05<br>b23_on = 1.901e-05<br>b14_on = 1.935e-05<br>b14_off = 1.95e-05<br>force14_ns = 345.2<br>force23_ns = 343.6<br>force_lo_ns = 343.6<br>force_hi_ns = 345.2<br>precharge14_ns = 148.7<br>precharge23_ns = 150.4<br>precharge_ns = 148.7 | pass |
| sttimer | ff_hot_low | p1_up = 6.011e-06<br>p1_down = 6.502e-06<br>open_down = 6.362e-06<br>cross = 6.344e-06<br>open_90 = 6.362e-06<br>open_10 = 6.362e-06<br>va_start = 0.5795<br>va_cross = 0.5817<br>ts_cross = 0.9807<br>force_ns = 351.6<br>precharge_ns = 140.4<br>va_v = 0.5817<br>va_droop_mv = -2.246<br>delay_ns = 18.26<br>tail_vsd_v = 0.6394<br>open_fall_ns = 0.556<br>i_off = -6.376e-07<br>i_on = -5.922e-06<br>idd_off_na = 637.6<br>idd_on_ua = 5.922<br>open_edges = 2<br>top = 3.435e-07..1.624<br>bottom = -0.0006029..1.62<br>still_mv = 7.946 | pass |
| sttimer | ss_cold | p1_up = 6.011e-06<br>p1_down = 6.502e-06<br>open_down = 6.364e-06<br>cross = 6.341e-06<br>open_90 = 6.364e-06<br>open_10 = 6.364e-06<br>va_start = 0.3781<br>va_cross = 0.3788<br>ts_cross = 1.179<br>force_ns = 353.2<br>precharge_ns = 138.8<br>va_v = 0.3788<br>va_droop_mv = -0.6883<br>delay_ns = 22.58<br>tail_vsd_v = 0.4412<br>open_fall_ns = 0.552<br>i_off = -4.766e-10<br>i_on = -3.753e-06<br>idd_off_na = 0.4766<br>idd_on_ua = 3.753<br>open_edges = 2<br>top = 1.196e-07..1.625<br>bottom = -0.0003563..1.62<br>still_mv = 9.516 | pass |
| sttimer | ss_res_low | p1_up = 6.011e-06<br>p1_down = 6.502e-06<br>open_down = 6.362e-06<br>cross = 6.344e-06<br>open_90 = 6.361e-06<br>open_10 = 6.362e-06<br>va_start = 0.615<br>va_cross = 0.6161<br>ts_cross = 1.385<br>force_ns = 351.2<br>precharge_ns = 140.8<br>va_v = 0.6161<br>va_droop_mv = -1.116<br>delay_ns = 18.05<br>tail_vsd_v = 0.2355<br>open_fall_ns = 0.533<br>i_off = -4.766e-10<br>i_on = -4.667e-06<br>idd_off_na = 0.4766<br>idd_on_ua = 4.667<br>open_edges = 2<br>top = 1.438e-07..1.625<br>bottom = -0.0003563..1.62<br>still_mv = 9.516 | pass |
| sttimer | ff_res_high | p1_up = 6.011e-06<br>p1_down = 6.502e-06<br>open_down = 6.356e-06<br>cross = 6.341e-06<br>open_90 = 6.356e-06<br>open_10 = 6.356e-06<br>va_start = 0.56<br>va_cross = 0.5609<br>ts_cross = 1.257<br>force_ns = 345.2<br>precharge_ns = 146.8<br>va_v = 0.5609<br>va_droop_mv = -0.9012<br>delay_ns = 14.65<br>tail_vsd_v = 0.7234<br>open_fall_ns = 0.438<br>i_off = -8.452e-10<br>i_on = -5.748e-06<br>idd_off_na = 0.8452<br>idd_on_ua = 5.748<br>open_edges = 2<br>top = 1.437e-07..1.984<br>bottom = -0.0003105..1.98<br>still_mv = 7.92 | pass |
| comparator | ff_hot_low | offset_mv = 0.01562<br>decide_pos_ns = 1.532<br>decide_neg_ns = 1.52<br>decide_ns = 1.532 | no row |
| comparator | ss_cold | offset_mv = 0.01562<br>decide_pos_ns = 2.195<br>decide_neg_ns = 2.133<br>decide_ns = 2.195 | no row |
| comparator | ss_res_low | offset_mv = 0.01562<br>decide_pos_ns = 2.195<br>decide_neg_ns = 2.133<br>decide_ns = 2.195 | no row |
| comparator | ff_res_high | offset_mv = 0.01562<br>decide_pos_ns = 1.085<br>decide_neg_ns = 1.148<br>decide_ns = 1.148 | no row |
| trim_step | ff_hot_low | bit0_pos_ff = 10.04<br>bit0_neg_ff = 10.04<br>bit1_pos_ff = 20.07<br>bit1_neg_ff = 20.07<br>bit2_pos_ff = 40.14<br>bit2_neg_ff = 40.14<br>bit3_pos_ff = 80.28<br>bit3_neg_ff = 80.28<br>bit4_pos_ff = 160.6<br>bit4_neg_ff = 160.6<br>full_pos_ff = 311.1<br>full_neg_ff = -311.1<br>superposition_ff = 0.0052<br>zero_ff = 0.0004<br>zero_drift_ff = 0<br>mean_step_ff = 10.04<br>dnl_ff = -0.0042<br>dnl_from_code = -16 | no row |
| trim_step | ss_cold | bit0_pos_ff = 12.16<br>bit0_neg_ff = 12.16<br>bit1_pos_ff = 24.32<br>bit1_neg_ff = 24.32<br>bit2_pos_ff = 48.63<br>bit2_neg_ff = 48.63<br>bit3_pos_ff = 97.27<br>bit3_neg_ff = 97.27<br>bit4_pos_ff = 194.5<br>bit4_neg_ff = 194.5<br>full_pos_ff = 376.9<br>full_neg_ff = -376.9<br>superposition_ff = -0<br>zero_ff = -0<br>zero_drift_ff = 0<br>mean_step_ff = 12.16<br>dnl_ff = 0<br>dnl_from_code = 15 | no row |
| trim_step | ss_res_low | bit0_pos_ff = 8.19<br>bit0_neg_ff = 8.19<br>bit1_pos_ff = 16.38<br>bit1_neg_ff = 16.38<br>bit2_pos_ff = 32.76<br>bit2_neg_ff = 32.76<br>bit3_pos_ff = 65.52<br>bit3_neg_ff = 65.52<br>bit4_pos_ff = 131<br>bit4_neg_ff = 131<br>full_pos_ff = 253.9<br>full_neg_ff = -253.9<br>superposition_ff = -0<br>zero_ff = -0<br>zero_drift_ff = 0<br>mean_step_ff = 8.19<br>dnl_ff = 0<br>dnl_from_code = 15 | no row |
| trim_step | ff_res_high | bit0_pos_ff = 12.16<br>bit0_neg_ff = 12.16<br>bit1_pos_ff = 24.32<br>bit1_neg_ff = 24.32<br>bit2_pos_ff = 48.63<br>bit2_neg_ff = 48.63<br>bit3_pos_ff = 97.27<br>bit3_neg_ff = 97.27<br>bit4_pos_ff = 194.5<br>bit4_neg_ff = 194.5<br>full_pos_ff = 376.9<br>full_neg_ff = -376.9<br>superposition_ff = -0<br>zero_ff = -0<br>zero_drift_ff = 0<br>mean_step_ff = 12.16<br>dnl_ff = 0<br>dnl_from_code = 15 | no row |
| switches | ff_hot_low | ron_max_tg4_ohm = 1186<br>ron_ratio_tg4 = 3.614<br>ron_max_tg2_ohm = 2400<br>ron_ratio_tg2 = 3.531<br>ron_max_tg1_ohm = 4842<br>ron_ratio_tg1 = 3.543<br>ron_max_tgsel_ohm = 8654<br>ron_ratio_tgsel = 2.456<br>ron_max_plain4_ohm = 7224<br>ron_ratio_plain4 = 19.96 | no row |
| switches | ss_cold | ron_max_tg4_ohm = 5909<br>ron_ratio_tg4 = 22.16<br>ron_max_tg2_ohm = 1.31e+04<br>ron_ratio_tg2 = 23.26<br>ron_max_tg1_ohm = 2.844e+04<br>ron_ratio_tg1 = 23.19<br>ron_max_tgsel_ohm = 4.758e+04<br>ron_ratio_tgsel = 12.9<br>ron_max_plain4_ohm = 1.023e+06<br>ron_ratio_plain4 = 3193 | no row |
| switches | ss_res_low | ron_max_tg4_ohm = 5909<br>ron_ratio_tg4 = 22.16<br>ron_max_tg2_ohm = 1.31e+04<br>ron_ratio_tg2 = 23.26<br>ron_max_tg1_ohm = 2.844e+04<br>ron_ratio_tg1 = 23.19<br>ron_max_tgsel_ohm = 4.758e+04<br>ron_ratio_tgsel = 12.9<br>ron_max_plain4_ohm = 1.023e+06<br>ron_ratio_plain4 = 3193 | no row |
| switches | ff_res_high | ron_max_tg4_ohm = 285.7<br>ron_ratio_tg4 = 1.603<br>ron_max_tg2_ohm = 598.5<br>ron_ratio_tg2 = 1.645<br>ron_max_tg1_ohm = 1238<br>ron_ratio_tg1 = 1.646<br>ron_max_tgsel_ohm = 2898<br>ron_ratio_tgsel = 1.428<br>ron_max_plain4_ohm = 438<br>ron_ratio_plain4 = 2.472 | no row |
| ota | ff_hot_low | vod_p1a = 0.09998<br>vid_p1a = 2.164e-05<br>vod_p1b = -0.09998<br>vid_p1b = -2.173e-05<br>vod_p2a = 0.09998<br>vid_p2a = 2.163e-05<br>vod_p2b = -0.09998<br>vid_p2b = -2.172e-05<br>vcm_out = 0.5517<br>vcm_outn = 0.6517<br>gain_p1_db = 73.28<br>gain_p2_db = 73.28<br>gain_db = 73.28<br>out_cm_v = 0.6017 | pass |
| ota | ss_cold | vod_p1a = 0.09998<br>vid_p1a = 1.561e-05<br>vod_p1b = -0.09998<br>vid_p1b = -1.561e-05<br>vod_p2a = 0.09998<br>vid_p2a = 1.561e-05<br>vod_p2b = -0.09998<br>vid_p2b = -1.561e-05<br>vcm_out = 0.5488<br>vcm_outn = 0.6488<br>gain_p1_db = 76.13<br>gain_p2_db = 76.13<br>gain_db = 76.13<br>out_cm_v = 0.5988 | pass |
| ota | ss_res_low | vod_p1a = 0.09998<br>vid_p1a = 1.561e-05<br>vod_p1b = -0.09998<br>vid_p1b = -1.561e-05<br>vod_p2a = 0.09998<br>vid_p2a = 1.561e-05<br>vod_p2b = -0.09998<br>vid_p2b = -1.561e-05<br>vcm_out = 0.5488<br>vcm_outn = 0.6488<br>gain_p1_db = 76.13<br>gain_p2_db = 76.13<br>gain_db = 76.13<br>out_cm_v = 0.5988 | pass |
| ota | ff_res_high | vod_p1a = 0.09998<br>vid_p1a = 1.597e-05<br>vod_p1b = -0.09998<br>vid_p1b = -1.597e-05<br>vod_p2a = 0.09998<br>vid_p2a = 1.597e-05<br>vod_p2b = -0.09998<br>vid_p2b = -1.597e-05<br>vcm_out = 0.5516<br>vcm_outn = 0.6516<br>gain_p1_db = 75.93<br>gain_p2_db = 75.93<br>gain_db = 75.93<br>out_cm_v = 0.6016 | pass |
| integ1_alone | ff_hot_low | n0 = 0.5986<br>n1 = 0.6528<br>n2 = 0.5872<br>p0 = 0.5987<br>p1 = 0.5328<br>p2 = 0.5867<br>vr = 1.2<br>vc = 0.6<br>vs = 2.99e-09<br>step_up_a_mv = 13.55<br>step_down_a_mv = -16.41<br>ratio = 0.02494..0.02497 | pass |
| integ1_alone | ss_cold | n0 = 0.5988<br>n1 = 0.654<br>n2 = 0.5879<br>p0 = 0.5988<br>p1 = 0.5327<br>p2 = 0.5878<br>vr = 1.2<br>vc = 0.6<br>vs = 4.508e-11<br>step_up_a_mv = 13.8<br>step_down_a_mv = -16.52<br>ratio = 0.02525..0.02526 | pass |
| integ1_alone | ss_res_low | n0 = 0.5984<br>n1 = 0.6509<br>n2 = 0.5847<br>p0 = 0.5985<br>p1 = 0.5323<br>p2 = 0.5847<br>vr = 1.2<br>vc = 0.6<br>vs = 4.333e-11<br>step_up_a_mv = 13.11<br>step_down_a_mv = -16.53<br>ratio = 0.02468..0.0247 | pass |
| integ1_alone | ff_res_high | n0 = 0.5983<br>n1 = 0.6519<br>n2 = 0.5841<br>p0 = 0.5984<br>p1 = 0.5306<br>p2 = 0.5841<br>vr = 1.2<br>vc = 0.6<br>vs = 4.027e-11<br>step_up_a_mv = 13.38<br>step_down_a_mv = -16.93<br>ratio = 0.02525..0.02525 | pass |
| ota1 | ff_hot_low | pm_p1_dm = 86.76<br>gain_db = 72.62<br>pm_p1_cm = 111.2<br>pm_p2_dm = 90.79<br>pm_p2_cm = 86.33<br>pm_deg = 86.76<br>cm_pm_deg = 86.33 | pass |
| ota1 | ss_cold | pm_p1_dm = 88.09<br>gain_db = 75.16<br>pm_p1_cm = 113.3<br>pm_p2_dm = 93.05<br>pm_p2_cm = 87.2<br>pm_deg = 88.09<br>cm_pm_deg = 87.2 | pass |
| ota1 | ss_res_low | pm_p1_dm = 83.98<br>gain_db = 76.24<br>pm_p1_cm = 109.3<br>pm_p2_dm = 93.46<br>pm_p2_cm = 90.07<br>pm_deg = 83.98<br>cm_pm_deg = 90.07 | pass |
| ota1 | ff_res_high | pm_p1_dm = 82.93<br>gain_db = 75.03<br>pm_p1_cm = 89.07<br>pm_p2_dm = 87.32<br>pm_p2_cm = 79.55<br>pm_deg = 82.93<br>cm_pm_deg = 79.55 | pass |
| ota2 | ff_hot_low | pm_p1_dm = 86.71<br>gain_db = 67.42<br>pm_p1_cm = 75.86<br>pm_p2_dm = 67.85<br>pm_p2_cm = 69.12<br>pm_deg = 67.85<br>cm_pm_deg = 69.12 | pass |
| ota2 | ss_cold | pm_p1_dm = 88.53<br>gain_db = 67.06<br>pm_p1_cm = 75.77<br>pm_p2_dm = 67.32<br>pm_p2_cm = 69.29<br>pm_deg = 67.32<br>cm_pm_deg = 69.29 | pass |
| ota2 | ss_res_low | pm_p1_dm = 88.62<br>gain_db = 68.64<br>pm_p1_cm = 76.07<br>pm_p2_dm = 64.93<br>pm_p2_cm = 69.47<br>pm_deg = 64.93<br>cm_pm_deg = 69.47 | pass |
| ota2 | ff_res_high | pm_p1_dm = 83.41<br>gain_db = 67.25<br>pm_p1_cm = 74.12<br>pm_p2_dm = 67.72<br>pm_p2_cm = 68.86<br>pm_deg = 67.72<br>cm_pm_deg = 68.86 | pass |

## Not run

| bench | reason |
|---|---|
| static | too long: three 264-cycle records of the whole modulator and the model's block runs |

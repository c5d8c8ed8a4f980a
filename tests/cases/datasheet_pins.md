# Pins record

A record in the form that `make pins` writes, cut to its summary, for the datasheet tests.

## Summary

| Key | Figure | Value | Unit | Run |
|---|---|---|---|---|
| vcm_v_tt | vcm with no load, tt | 0.7200 | V | static_pins at tt, Schematic of bias, replica, comparator, extracted section_a2 |
| vcm_v_slow | vcm with no load, slow | 0.6481 | V | static_pins at slow, Schematic of bias, replica, comparator, extracted section_a2 |
| vcm_v_fast | vcm with no load, fast | 0.7919 | V | static_pins at fast, Schematic of bias, replica, comparator, extracted section_a2 |
| vcm_v_ss_cold_low_rc | vcm with no load, ss_cold_low_rc | 0.6483 | V | static_pins at ss_cold_low_rc, Schematic of bias, replica, comparator, extracted section_a2 |
| vcm_v_ff_hot_high_rc | vcm with no load, ff_hot_high_rc | 0.6477 | V | static_pins at ff_hot_high_rc, Schematic of bias, replica, comparator, extracted section_a2 |
| vcm_v_ff_cold_high_rc | vcm with no load, ff_cold_high_rc | 0.6481 | V | static_pins at ff_cold_high_rc, Schematic of bias, replica, comparator, extracted section_a2 |
| vcm_v_ss_hot_low_rc | vcm with no load, ss_hot_low_rc | 0.7920 | V | static_pins at ss_hot_low_rc, Schematic of bias, replica, comparator, extracted section_a2 |
| vcm_v_ff_hot_low_res_high_cap | vcm with no load, ff_hot_low_res_high_cap | 0.6480 | V | static_pins at ff_hot_low_res_high_cap, Schematic of bias, replica, comparator, extracted section_a2 |
| vcm_v_ss_hot_low_res_high_cap | vcm with no load, ss_hot_low_res_high_cap | 0.6480 | V | static_pins at ss_hot_low_res_high_cap, Schematic of bias, replica, comparator, extracted section_a2 |
| vcm_v_ff_cold_high_res_low_cap | vcm with no load, ff_cold_high_res_low_cap | 0.7921 | V | static_pins at ff_cold_high_res_low_cap, Schematic of bias, replica, comparator, extracted section_a2 |
| vcm_v_ff_cold_low_res_high_cap | vcm with no load, ff_cold_low_res_high_cap | 0.6483 | V | static_pins at ff_cold_low_res_high_cap, Schematic of bias, replica, comparator, extracted section_a2 |
| vcm_v_ss_hot_high_rc | vcm with no load, ss_hot_high_rc | 0.6477 | V | static_pins at ss_hot_high_rc, Schematic of bias, replica, comparator, extracted section_a2 |
| vcm_error_mv_tt | vcm less 0.4 vdd, tt | +0.005 | mV | static_pins at tt, Schematic of bias, replica, comparator, extracted section_a2 |
| vcm_error_mv_slow | vcm less 0.4 vdd, slow | +0.109 | mV | static_pins at slow, Schematic of bias, replica, comparator, extracted section_a2 |
| vcm_error_mv_fast | vcm less 0.4 vdd, fast | -0.068 | mV | static_pins at fast, Schematic of bias, replica, comparator, extracted section_a2 |
| vcm_error_mv_ss_cold_low_rc | vcm less 0.4 vdd, ss_cold_low_rc | +0.347 | mV | static_pins at ss_cold_low_rc, Schematic of bias, replica, comparator, extracted section_a2 |
| vcm_error_mv_ff_hot_high_rc | vcm less 0.4 vdd, ff_hot_high_rc | -0.281 | mV | static_pins at ff_hot_high_rc, Schematic of bias, replica, comparator, extracted section_a2 |
| vcm_error_mv_ff_cold_high_rc | vcm less 0.4 vdd, ff_cold_high_rc | +0.107 | mV | static_pins at ff_cold_high_rc, Schematic of bias, replica, comparator, extracted section_a2 |
| vcm_error_mv_ss_hot_low_rc | vcm less 0.4 vdd, ss_hot_low_rc | -0.043 | mV | static_pins at ss_hot_low_rc, Schematic of bias, replica, comparator, extracted section_a2 |
| vcm_error_mv_ff_hot_low_res_high_cap | vcm less 0.4 vdd, ff_hot_low_res_high_cap | -0.051 | mV | static_pins at ff_hot_low_res_high_cap, Schematic of bias, replica, comparator, extracted section_a2 |
| vcm_error_mv_ss_hot_low_res_high_cap | vcm less 0.4 vdd, ss_hot_low_res_high_cap | -0.035 | mV | static_pins at ss_hot_low_res_high_cap, Schematic of bias, replica, comparator, extracted section_a2 |
| vcm_error_mv_ff_cold_high_res_low_cap | vcm less 0.4 vdd, ff_cold_high_res_low_cap | +0.131 | mV | static_pins at ff_cold_high_res_low_cap, Schematic of bias, replica, comparator, extracted section_a2 |
| vcm_error_mv_ff_cold_low_res_high_cap | vcm less 0.4 vdd, ff_cold_low_res_high_cap | +0.345 | mV | static_pins at ff_cold_low_res_high_cap, Schematic of bias, replica, comparator, extracted section_a2 |
| vcm_error_mv_ss_hot_high_rc | vcm less 0.4 vdd, ss_hot_high_rc | -0.260 | mV | static_pins at ss_hot_high_rc, Schematic of bias, replica, comparator, extracted section_a2 |
| vcm_rout_kohm_tt | vcm DC output resistance, tt | 4.459 | kohm | static_pins at tt, Schematic of bias, replica, comparator, extracted section_a2 |
| vcm_rout_kohm_slow | vcm DC output resistance, slow | 4.916 | kohm | static_pins at slow, Schematic of bias, replica, comparator, extracted section_a2 |
| vcm_rout_kohm_fast | vcm DC output resistance, fast | 3.942 | kohm | static_pins at fast, Schematic of bias, replica, comparator, extracted section_a2 |
| vcm_rout_kohm_ss_cold_low_rc | vcm DC output resistance, ss_cold_low_rc | 3.686 | kohm | static_pins at ss_cold_low_rc, Schematic of bias, replica, comparator, extracted section_a2 |
| vcm_rout_kohm_ff_hot_high_rc | vcm DC output resistance, ff_hot_high_rc | 5.257 | kohm | static_pins at ff_hot_high_rc, Schematic of bias, replica, comparator, extracted section_a2 |
| vcm_rout_kohm_ff_cold_high_rc | vcm DC output resistance, ff_cold_high_rc | 4.954 | kohm | static_pins at ff_cold_high_rc, Schematic of bias, replica, comparator, extracted section_a2 |
| vcm_rout_kohm_ss_hot_low_rc | vcm DC output resistance, ss_hot_low_rc | 3.912 | kohm | static_pins at ss_hot_low_rc, Schematic of bias, replica, comparator, extracted section_a2 |
| vcm_rout_kohm_ff_hot_low_res_high_cap | vcm DC output resistance, ff_hot_low_res_high_cap | 3.942 | kohm | static_pins at ff_hot_low_res_high_cap, Schematic of bias, replica, comparator, extracted section_a2 |
| vcm_rout_kohm_ss_hot_low_res_high_cap | vcm DC output resistance, ss_hot_low_res_high_cap | 3.912 | kohm | static_pins at ss_hot_low_res_high_cap, Schematic of bias, replica, comparator, extracted section_a2 |
| vcm_rout_kohm_ff_cold_high_res_low_cap | vcm DC output resistance, ff_cold_high_res_low_cap | 4.954 | kohm | static_pins at ff_cold_high_res_low_cap, Schematic of bias, replica, comparator, extracted section_a2 |
| vcm_rout_kohm_ff_cold_low_res_high_cap | vcm DC output resistance, ff_cold_low_res_high_cap | 3.715 | kohm | static_pins at ff_cold_low_res_high_cap, Schematic of bias, replica, comparator, extracted section_a2 |
| vcm_rout_kohm_ss_hot_high_rc | vcm DC output resistance, ss_hot_high_rc | 5.217 | kohm | static_pins at ss_hot_high_rc, Schematic of bias, replica, comparator, extracted section_a2 |
| vcm_move_ua_tt | Current into or out of vcm that moves it by 1 %, tt | 1.615 | uA | static_pins at tt, Schematic of bias, replica, comparator, extracted section_a2 |
| vcm_move_ua_slow | Current into or out of vcm that moves it by 1 %, slow | 1.318 | uA | static_pins at slow, Schematic of bias, replica, comparator, extracted section_a2 |
| vcm_move_ua_fast | Current into or out of vcm that moves it by 1 %, fast | 2.009 | uA | static_pins at fast, Schematic of bias, replica, comparator, extracted section_a2 |
| vcm_move_ua_ss_cold_low_rc | Current into or out of vcm that moves it by 1 %, ss_cold_low_rc | 1.759 | uA | static_pins at ss_cold_low_rc, Schematic of bias, replica, comparator, extracted section_a2 |
| vcm_move_ua_ff_hot_high_rc | Current into or out of vcm that moves it by 1 %, ff_hot_high_rc | 1.232 | uA | static_pins at ff_hot_high_rc, Schematic of bias, replica, comparator, extracted section_a2 |
| vcm_move_ua_ff_cold_high_rc | Current into or out of vcm that moves it by 1 %, ff_cold_high_rc | 1.308 | uA | static_pins at ff_cold_high_rc, Schematic of bias, replica, comparator, extracted section_a2 |
| vcm_move_ua_ss_hot_low_rc | Current into or out of vcm that moves it by 1 %, ss_hot_low_rc | 2.025 | uA | static_pins at ss_hot_low_rc, Schematic of bias, replica, comparator, extracted section_a2 |
| vcm_move_ua_ff_hot_low_res_high_cap | Current into or out of vcm that moves it by 1 %, ff_hot_low_res_high_cap | 1.644 | uA | static_pins at ff_hot_low_res_high_cap, Schematic of bias, replica, comparator, extracted section_a2 |
| vcm_move_ua_ss_hot_low_res_high_cap | Current into or out of vcm that moves it by 1 %, ss_hot_low_res_high_cap | 1.657 | uA | static_pins at ss_hot_low_res_high_cap, Schematic of bias, replica, comparator, extracted section_a2 |
| vcm_move_ua_ff_cold_high_res_low_cap | Current into or out of vcm that moves it by 1 %, ff_cold_high_res_low_cap | 1.599 | uA | static_pins at ff_cold_high_res_low_cap, Schematic of bias, replica, comparator, extracted section_a2 |
| vcm_move_ua_ff_cold_low_res_high_cap | Current into or out of vcm that moves it by 1 %, ff_cold_low_res_high_cap | 1.745 | uA | static_pins at ff_cold_low_res_high_cap, Schematic of bias, replica, comparator, extracted section_a2 |
| vcm_move_ua_ss_hot_high_rc | Current into or out of vcm that moves it by 1 %, ss_hot_high_rc | 1.242 | uA | static_pins at ss_hot_high_rc, Schematic of bias, replica, comparator, extracted section_a2 |
| out_cm_move_mv_tt | Output common-mode move at that current, tt | 7.213 | mV | static_pins at tt, Schematic of bias, replica, comparator, extracted section_a2 |
| out_cm_move_mv_slow | Output common-mode move at that current, slow | 6.493 | mV | static_pins at slow, Schematic of bias, replica, comparator, extracted section_a2 |
| out_cm_move_mv_fast | Output common-mode move at that current, fast | 7.955 | mV | static_pins at fast, Schematic of bias, replica, comparator, extracted section_a2 |
| out_cm_move_mv_ss_cold_low_rc | Output common-mode move at that current, ss_cold_low_rc | 6.496 | mV | static_pins at ss_cold_low_rc, Schematic of bias, replica, comparator, extracted section_a2 |
| out_cm_move_mv_ff_hot_high_rc | Output common-mode move at that current, ff_hot_high_rc | 6.771 | mV | static_pins at ff_hot_high_rc, Schematic of bias, replica, comparator, extracted section_a2 |
| out_cm_move_mv_ff_cold_high_rc | Output common-mode move at that current, ff_cold_high_rc | 6.496 | mV | static_pins at ff_cold_high_rc, Schematic of bias, replica, comparator, extracted section_a2 |
| out_cm_move_mv_ss_hot_low_rc | Output common-mode move at that current, ss_hot_low_rc | 7.929 | mV | static_pins at ss_hot_low_rc, Schematic of bias, replica, comparator, extracted section_a2 |
| out_cm_move_mv_ff_hot_low_res_high_cap | Output common-mode move at that current, ff_hot_low_res_high_cap | 6.738 | mV | static_pins at ff_hot_low_res_high_cap, Schematic of bias, replica, comparator, extracted section_a2 |
| out_cm_move_mv_ss_hot_low_res_high_cap | Output common-mode move at that current, ss_hot_low_res_high_cap | 6.506 | mV | static_pins at ss_hot_low_res_high_cap, Schematic of bias, replica, comparator, extracted section_a2 |
| out_cm_move_mv_ff_cold_high_res_low_cap | Output common-mode move at that current, ff_cold_high_res_low_cap | 7.928 | mV | static_pins at ff_cold_high_res_low_cap, Schematic of bias, replica, comparator, extracted section_a2 |
| out_cm_move_mv_ff_cold_low_res_high_cap | Output common-mode move at that current, ff_cold_low_res_high_cap | 6.498 | mV | static_pins at ff_cold_low_res_high_cap, Schematic of bias, replica, comparator, extracted section_a2 |
| out_cm_move_mv_ss_hot_high_rc | Output common-mode move at that current, ss_hot_high_rc | 6.506 | mV | static_pins at ss_hot_high_rc, Schematic of bias, replica, comparator, extracted section_a2 |
| iref_v_tt | iref pin voltage at 10 uA, tt | 0.7556 | V | static_pins at tt, Schematic of bias, replica, comparator, extracted section_a2 |
| iref_v_slow | iref pin voltage at 10 uA, slow | 0.7976 | V | static_pins at slow, Schematic of bias, replica, comparator, extracted section_a2 |
| iref_v_fast | iref pin voltage at 10 uA, fast | 0.7190 | V | static_pins at fast, Schematic of bias, replica, comparator, extracted section_a2 |
| iref_v_ss_cold_low_rc | iref pin voltage at 10 uA, ss_cold_low_rc | 0.7976 | V | static_pins at ss_cold_low_rc, Schematic of bias, replica, comparator, extracted section_a2 |
| iref_v_ff_hot_high_rc | iref pin voltage at 10 uA, ff_hot_high_rc | 0.7190 | V | static_pins at ff_hot_high_rc, Schematic of bias, replica, comparator, extracted section_a2 |
| iref_v_ff_cold_high_rc | iref pin voltage at 10 uA, ff_cold_high_rc | 0.7628 | V | static_pins at ff_cold_high_rc, Schematic of bias, replica, comparator, extracted section_a2 |
| iref_v_ss_hot_low_rc | iref pin voltage at 10 uA, ss_hot_low_rc | 0.7548 | V | static_pins at ss_hot_low_rc, Schematic of bias, replica, comparator, extracted section_a2 |
| iref_v_ff_hot_low_res_high_cap | iref pin voltage at 10 uA, ff_hot_low_res_high_cap | 0.7190 | V | static_pins at ff_hot_low_res_high_cap, Schematic of bias, replica, comparator, extracted section_a2 |
| iref_v_ss_hot_low_res_high_cap | iref pin voltage at 10 uA, ss_hot_low_res_high_cap | 0.7548 | V | static_pins at ss_hot_low_res_high_cap, Schematic of bias, replica, comparator, extracted section_a2 |
| iref_v_ff_cold_high_res_low_cap | iref pin voltage at 10 uA, ff_cold_high_res_low_cap | 0.7628 | V | static_pins at ff_cold_high_res_low_cap, Schematic of bias, replica, comparator, extracted section_a2 |
| iref_v_ff_cold_low_res_high_cap | iref pin voltage at 10 uA, ff_cold_low_res_high_cap | 0.7628 | V | static_pins at ff_cold_low_res_high_cap, Schematic of bias, replica, comparator, extracted section_a2 |
| iref_v_ss_hot_high_rc | iref pin voltage at 10 uA, ss_hot_high_rc | 0.7548 | V | static_pins at ss_hot_high_rc, Schematic of bias, replica, comparator, extracted section_a2 |
| mirror_error_pct_tt | Bias current error, worst of eight filter mirror outputs, tt | -0.002 | % | static_pins at tt, Schematic of bias, replica, comparator, extracted section_a2 |
| mirror_error_pct_slow | Bias current error, worst of eight filter mirror outputs, slow | -2.532 | % | static_pins at slow, Schematic of bias, replica, comparator, extracted section_a2 |
| mirror_error_pct_fast | Bias current error, worst of eight filter mirror outputs, fast | +1.673 | % | static_pins at fast, Schematic of bias, replica, comparator, extracted section_a2 |
| mirror_error_pct_ss_cold_low_rc | Bias current error, worst of eight filter mirror outputs, ss_cold_low_rc | -2.532 | % | static_pins at ss_cold_low_rc, Schematic of bias, replica, comparator, extracted section_a2 |
| mirror_error_pct_ff_hot_high_rc | Bias current error, worst of eight filter mirror outputs, ff_hot_high_rc | -0.144 | % | static_pins at ff_hot_high_rc, Schematic of bias, replica, comparator, extracted section_a2 |
| mirror_error_pct_ff_cold_high_rc | Bias current error, worst of eight filter mirror outputs, ff_cold_high_rc | -2.068 | % | static_pins at ff_cold_high_rc, Schematic of bias, replica, comparator, extracted section_a2 |
| mirror_error_pct_ss_hot_low_rc | Bias current error, worst of eight filter mirror outputs, ss_hot_low_rc | +1.283 | % | static_pins at ss_hot_low_rc, Schematic of bias, replica, comparator, extracted section_a2 |
| mirror_error_pct_ff_hot_low_res_high_cap | Bias current error, worst of eight filter mirror outputs, ff_hot_low_res_high_cap | -0.144 | % | static_pins at ff_hot_low_res_high_cap, Schematic of bias, replica, comparator, extracted section_a2 |
| mirror_error_pct_ss_hot_low_res_high_cap | Bias current error, worst of eight filter mirror outputs, ss_hot_low_res_high_cap | -0.542 | % | static_pins at ss_hot_low_res_high_cap, Schematic of bias, replica, comparator, extracted section_a2 |
| mirror_error_pct_ff_cold_high_res_low_cap | Bias current error, worst of eight filter mirror outputs, ff_cold_high_res_low_cap | +0.496 | % | static_pins at ff_cold_high_res_low_cap, Schematic of bias, replica, comparator, extracted section_a2 |
| mirror_error_pct_ff_cold_low_res_high_cap | Bias current error, worst of eight filter mirror outputs, ff_cold_low_res_high_cap | -2.068 | % | static_pins at ff_cold_low_res_high_cap, Schematic of bias, replica, comparator, extracted section_a2 |
| mirror_error_pct_ss_hot_high_rc | Bias current error, worst of eight filter mirror outputs, ss_hot_high_rc | -0.542 | % | static_pins at ss_hot_high_rc, Schematic of bias, replica, comparator, extracted section_a2 |
| trim4_off_v_tt | trim4, highest level that reads as off, tt | 1.012 | V | static_pins at tt, Schematic of bias, replica, comparator, extracted section_a2 |
| trim4_off_v_slow | trim4, highest level that reads as off, slow | 1.114 | V | static_pins at slow, Schematic of bias, replica, comparator, extracted section_a2 |
| trim4_off_v_fast | trim4, highest level that reads as off, fast | 0.866 | V | static_pins at fast, Schematic of bias, replica, comparator, extracted section_a2 |
| trim4_off_v_ss_cold_low_rc | trim4, highest level that reads as off, ss_cold_low_rc | 1.114 | V | static_pins at ss_cold_low_rc, Schematic of bias, replica, comparator, extracted section_a2 |
| trim4_off_v_ff_hot_high_rc | trim4, highest level that reads as off, ff_hot_high_rc | 0.709 | V | static_pins at ff_hot_high_rc, Schematic of bias, replica, comparator, extracted section_a2 |
| trim4_off_v_ff_cold_high_rc | trim4, highest level that reads as off, ff_cold_high_rc | 1.012 | V | static_pins at ff_cold_high_rc, Schematic of bias, replica, comparator, extracted section_a2 |
| trim4_off_v_ss_hot_low_rc | trim4, highest level that reads as off, ss_hot_low_rc | 0.990 | V | static_pins at ss_hot_low_rc, Schematic of bias, replica, comparator, extracted section_a2 |
| trim4_off_v_ff_hot_low_res_high_cap | trim4, highest level that reads as off, ff_hot_low_res_high_cap | 0.810 | V | static_pins at ff_hot_low_res_high_cap, Schematic of bias, replica, comparator, extracted section_a2 |
| trim4_off_v_ss_hot_low_res_high_cap | trim4, highest level that reads as off, ss_hot_low_res_high_cap | 0.911 | V | static_pins at ss_hot_low_res_high_cap, Schematic of bias, replica, comparator, extracted section_a2 |
| trim4_off_v_ff_cold_high_res_low_cap | trim4, highest level that reads as off, ff_cold_high_res_low_cap | 1.114 | V | static_pins at ff_cold_high_res_low_cap, Schematic of bias, replica, comparator, extracted section_a2 |
| trim4_off_v_ff_cold_low_res_high_cap | trim4, highest level that reads as off, ff_cold_low_res_high_cap | 1.012 | V | static_pins at ff_cold_low_res_high_cap, Schematic of bias, replica, comparator, extracted section_a2 |
| trim4_off_v_ss_hot_high_rc | trim4, highest level that reads as off, ss_hot_high_rc | 0.911 | V | static_pins at ss_hot_high_rc, Schematic of bias, replica, comparator, extracted section_a2 |
| trim4_on_v_tt | trim4, lowest level that reads as on, tt | 1.751 | V | static_pins at tt, Schematic of bias, replica, comparator, extracted section_a2 |
| trim4_on_v_slow | trim4, lowest level that reads as on, slow | 1.620 | V | static_pins at slow, Schematic of bias, replica, comparator, extracted section_a2 |
| trim4_on_v_fast | trim4, lowest level that reads as on, fast | 1.841 | V | static_pins at fast, Schematic of bias, replica, comparator, extracted section_a2 |
| trim4_on_v_ss_cold_low_rc | trim4, lowest level that reads as on, ss_cold_low_rc | 1.620 | V | static_pins at ss_cold_low_rc, Schematic of bias, replica, comparator, extracted section_a2 |
| trim4_on_v_ff_hot_high_rc | trim4, lowest level that reads as on, ff_hot_high_rc | 1.563 | V | static_pins at ff_hot_high_rc, Schematic of bias, replica, comparator, extracted section_a2 |
| trim4_on_v_ff_cold_high_rc | trim4, lowest level that reads as on, ff_cold_high_rc | 1.582 | V | static_pins at ff_cold_high_rc, Schematic of bias, replica, comparator, extracted section_a2 |
| trim4_on_v_ss_hot_low_rc | trim4, lowest level that reads as on, ss_hot_low_rc | 1.918 | V | static_pins at ss_hot_low_rc, Schematic of bias, replica, comparator, extracted section_a2 |
| trim4_on_v_ff_hot_low_res_high_cap | trim4, lowest level that reads as on, ff_hot_low_res_high_cap | 1.569 | V | static_pins at ff_hot_low_res_high_cap, Schematic of bias, replica, comparator, extracted section_a2 |
| trim4_on_v_ss_hot_low_res_high_cap | trim4, lowest level that reads as on, ss_hot_low_res_high_cap | 1.620 | V | static_pins at ss_hot_low_res_high_cap, Schematic of bias, replica, comparator, extracted section_a2 |
| trim4_on_v_ff_cold_high_res_low_cap | trim4, lowest level that reads as on, ff_cold_high_res_low_cap | 1.818 | V | static_pins at ff_cold_high_res_low_cap, Schematic of bias, replica, comparator, extracted section_a2 |
| trim4_on_v_ff_cold_low_res_high_cap | trim4, lowest level that reads as on, ff_cold_low_res_high_cap | 1.582 | V | static_pins at ff_cold_low_res_high_cap, Schematic of bias, replica, comparator, extracted section_a2 |
| trim4_on_v_ss_hot_high_rc | trim4, lowest level that reads as on, ss_hot_high_rc | 1.620 | V | static_pins at ss_hot_high_rc, Schematic of bias, replica, comparator, extracted section_a2 |
| trim0_off_v_tt | trim0, highest level that reads as off, tt | 1.125 | V | static_pins at tt, Schematic of bias, replica, comparator, extracted section_a2 |
| trim0_off_v_slow | trim0, highest level that reads as off, slow | 1.215 | V | static_pins at slow, Schematic of bias, replica, comparator, extracted section_a2 |
| trim0_off_v_fast | trim0, highest level that reads as off, fast | 0.990 | V | static_pins at fast, Schematic of bias, replica, comparator, extracted section_a2 |
| trim0_off_v_ss_cold_low_rc | trim0, highest level that reads as off, ss_cold_low_rc | 1.215 | V | static_pins at ss_cold_low_rc, Schematic of bias, replica, comparator, extracted section_a2 |
| trim0_off_v_ff_hot_high_rc | trim0, highest level that reads as off, ff_hot_high_rc | 0.911 | V | static_pins at ff_hot_high_rc, Schematic of bias, replica, comparator, extracted section_a2 |
| trim0_off_v_ff_cold_high_rc | trim0, highest level that reads as off, ff_cold_high_rc | 1.114 | V | static_pins at ff_cold_high_rc, Schematic of bias, replica, comparator, extracted section_a2 |
| trim0_off_v_ss_hot_low_rc | trim0, highest level that reads as off, ss_hot_low_rc | 1.238 | V | static_pins at ss_hot_low_rc, Schematic of bias, replica, comparator, extracted section_a2 |
| trim0_off_v_ff_hot_low_res_high_cap | trim0, highest level that reads as off, ff_hot_low_res_high_cap | 0.911 | V | static_pins at ff_hot_low_res_high_cap, Schematic of bias, replica, comparator, extracted section_a2 |
| trim0_off_v_ss_hot_low_res_high_cap | trim0, highest level that reads as off, ss_hot_low_res_high_cap | 1.012 | V | static_pins at ss_hot_low_res_high_cap, Schematic of bias, replica, comparator, extracted section_a2 |
| trim0_off_v_ff_cold_high_res_low_cap | trim0, highest level that reads as off, ff_cold_high_res_low_cap | 1.238 | V | static_pins at ff_cold_high_res_low_cap, Schematic of bias, replica, comparator, extracted section_a2 |
| trim0_off_v_ff_cold_low_res_high_cap | trim0, highest level that reads as off, ff_cold_low_res_high_cap | 1.114 | V | static_pins at ff_cold_low_res_high_cap, Schematic of bias, replica, comparator, extracted section_a2 |
| trim0_off_v_ss_hot_high_rc | trim0, highest level that reads as off, ss_hot_high_rc | 1.012 | V | static_pins at ss_hot_high_rc, Schematic of bias, replica, comparator, extracted section_a2 |
| trim0_on_v_tt | trim0, lowest level that reads as on, tt | 1.589 | V | static_pins at tt, Schematic of bias, replica, comparator, extracted section_a2 |
| trim0_on_v_slow | trim0, lowest level that reads as on, slow | 1.544 | V | static_pins at slow, Schematic of bias, replica, comparator, extracted section_a2 |
| trim0_on_v_fast | trim0, lowest level that reads as on, fast | 1.671 | V | static_pins at fast, Schematic of bias, replica, comparator, extracted section_a2 |
| trim0_on_v_ss_cold_low_rc | trim0, lowest level that reads as on, ss_cold_low_rc | 1.569 | V | static_pins at ss_cold_low_rc, Schematic of bias, replica, comparator, extracted section_a2 |
| trim0_on_v_ff_hot_high_rc | trim0, lowest level that reads as on, ff_hot_high_rc | 1.399 | V | static_pins at ff_hot_high_rc, Schematic of bias, replica, comparator, extracted section_a2 |
| trim0_on_v_ff_cold_high_rc | trim0, lowest level that reads as on, ff_cold_high_rc | 1.430 | V | static_pins at ff_cold_high_rc, Schematic of bias, replica, comparator, extracted section_a2 |
| trim0_on_v_ss_hot_low_rc | trim0, lowest level that reads as on, ss_hot_low_rc | 1.794 | V | static_pins at ss_hot_low_rc, Schematic of bias, replica, comparator, extracted section_a2 |
| trim0_on_v_ff_hot_low_res_high_cap | trim0, lowest level that reads as on, ff_hot_low_res_high_cap | 1.443 | V | static_pins at ff_hot_low_res_high_cap, Schematic of bias, replica, comparator, extracted section_a2 |
| trim0_on_v_ss_hot_low_res_high_cap | trim0, lowest level that reads as on, ss_hot_low_res_high_cap | 1.544 | V | static_pins at ss_hot_low_res_high_cap, Schematic of bias, replica, comparator, extracted section_a2 |
| trim0_on_v_ff_cold_high_res_low_cap | trim0, lowest level that reads as on, ff_cold_high_res_low_cap | 1.609 | V | static_pins at ff_cold_high_res_low_cap, Schematic of bias, replica, comparator, extracted section_a2 |
| trim0_on_v_ff_cold_low_res_high_cap | trim0, lowest level that reads as on, ff_cold_low_res_high_cap | 1.462 | V | static_pins at ff_cold_low_res_high_cap, Schematic of bias, replica, comparator, extracted section_a2 |
| trim0_on_v_ss_hot_high_rc | trim0, lowest level that reads as on, ss_hot_high_rc | 1.506 | V | static_pins at ss_hot_high_rc, Schematic of bias, replica, comparator, extracted section_a2 |
| clk_vil_v_tt | clk, VIL, tt | 0.819 | V | logic_pins at tt, Configured netlists |
| clk_vil_v_slow | clk, VIL, slow | 0.709 | V | logic_pins at slow, Configured netlists |
| clk_vil_v_fast | clk, VIL, fast | 0.913 | V | logic_pins at fast, Configured netlists |
| clk_vil_v_ss_cold_low_rc | clk, VIL, ss_cold_low_rc | 0.709 | V | logic_pins at ss_cold_low_rc, Configured netlists |
| clk_vil_v_ff_hot_high_rc | clk, VIL, ff_hot_high_rc | 0.769 | V | logic_pins at ff_hot_high_rc, Configured netlists |
| clk_vil_v_ff_cold_high_rc | clk, VIL, ff_cold_high_rc | 0.712 | V | logic_pins at ff_cold_high_rc, Configured netlists |
| clk_vil_v_ss_hot_low_rc | clk, VIL, ss_hot_low_rc | 0.931 | V | logic_pins at ss_hot_low_rc, Configured netlists |
| clk_vil_v_ff_hot_low_res_high_cap | clk, VIL, ff_hot_low_res_high_cap | 0.769 | V | logic_pins at ff_hot_low_res_high_cap, Configured netlists |
| clk_vil_v_ss_hot_low_res_high_cap | clk, VIL, ss_hot_low_res_high_cap | 0.768 | V | logic_pins at ss_hot_low_res_high_cap, Configured netlists |
| clk_vil_v_ff_cold_high_res_low_cap | clk, VIL, ff_cold_high_res_low_cap | 0.869 | V | logic_pins at ff_cold_high_res_low_cap, Configured netlists |
| clk_vil_v_ff_cold_low_res_high_cap | clk, VIL, ff_cold_low_res_high_cap | 0.712 | V | logic_pins at ff_cold_low_res_high_cap, Configured netlists |
| clk_vil_v_ss_hot_high_rc | clk, VIL, ss_hot_high_rc | 0.768 | V | logic_pins at ss_hot_high_rc, Configured netlists |
| clk_vih_v_tt | clk, VIH, tt | 0.824 | V | logic_pins at tt, Configured netlists |
| clk_vih_v_slow | clk, VIH, slow | 0.712 | V | logic_pins at slow, Configured netlists |
| clk_vih_v_fast | clk, VIH, fast | 0.934 | V | logic_pins at fast, Configured netlists |
| clk_vih_v_ss_cold_low_rc | clk, VIH, ss_cold_low_rc | 0.712 | V | logic_pins at ss_cold_low_rc, Configured netlists |
| clk_vih_v_ff_hot_high_rc | clk, VIH, ff_hot_high_rc | 0.780 | V | logic_pins at ff_hot_high_rc, Configured netlists |
| clk_vih_v_ff_cold_high_rc | clk, VIH, ff_cold_high_rc | 0.719 | V | logic_pins at ff_cold_high_rc, Configured netlists |
| clk_vih_v_ss_hot_low_rc | clk, VIH, ss_hot_low_rc | 0.936 | V | logic_pins at ss_hot_low_rc, Configured netlists |
| clk_vih_v_ff_hot_low_res_high_cap | clk, VIH, ff_hot_low_res_high_cap | 0.780 | V | logic_pins at ff_hot_low_res_high_cap, Configured netlists |
| clk_vih_v_ss_hot_low_res_high_cap | clk, VIH, ss_hot_low_res_high_cap | 0.772 | V | logic_pins at ss_hot_low_res_high_cap, Configured netlists |
| clk_vih_v_ff_cold_high_res_low_cap | clk, VIH, ff_cold_high_res_low_cap | 0.880 | V | logic_pins at ff_cold_high_res_low_cap, Configured netlists |
| clk_vih_v_ff_cold_low_res_high_cap | clk, VIH, ff_cold_low_res_high_cap | 0.719 | V | logic_pins at ff_cold_low_res_high_cap, Configured netlists |
| clk_vih_v_ss_hot_high_rc | clk, VIH, ss_hot_high_rc | 0.772 | V | logic_pins at ss_hot_high_rc, Configured netlists |
| rst_n_vil_v_tt | rst_n, VIL, tt | 0.805 | V | logic_pins at tt, Configured netlists |
| rst_n_vil_v_slow | rst_n, VIL, slow | 0.703 | V | logic_pins at slow, Configured netlists |
| rst_n_vil_v_fast | rst_n, VIL, fast | 0.876 | V | logic_pins at fast, Configured netlists |
| rst_n_vil_v_ss_cold_low_rc | rst_n, VIL, ss_cold_low_rc | 0.703 | V | logic_pins at ss_cold_low_rc, Configured netlists |
| rst_n_vil_v_ff_hot_high_rc | rst_n, VIL, ff_hot_high_rc | 0.749 | V | logic_pins at ff_hot_high_rc, Configured netlists |
| rst_n_vil_v_ff_cold_high_rc | rst_n, VIL, ff_cold_high_rc | 0.712 | V | logic_pins at ff_cold_high_rc, Configured netlists |
| rst_n_vil_v_ss_hot_low_rc | rst_n, VIL, ss_hot_low_rc | 0.905 | V | logic_pins at ss_hot_low_rc, Configured netlists |
| rst_n_vil_v_ff_hot_low_res_high_cap | rst_n, VIL, ff_hot_low_res_high_cap | 0.749 | V | logic_pins at ff_hot_low_res_high_cap, Configured netlists |
| rst_n_vil_v_ss_hot_low_res_high_cap | rst_n, VIL, ss_hot_low_res_high_cap | 0.757 | V | logic_pins at ss_hot_low_res_high_cap, Configured netlists |
| rst_n_vil_v_ff_cold_high_res_low_cap | rst_n, VIL, ff_cold_high_res_low_cap | 0.851 | V | logic_pins at ff_cold_high_res_low_cap, Configured netlists |
| rst_n_vil_v_ff_cold_low_res_high_cap | rst_n, VIL, ff_cold_low_res_high_cap | 0.712 | V | logic_pins at ff_cold_low_res_high_cap, Configured netlists |
| rst_n_vil_v_ss_hot_high_rc | rst_n, VIL, ss_hot_high_rc | 0.757 | V | logic_pins at ss_hot_high_rc, Configured netlists |
| rst_n_vih_v_tt | rst_n, VIH, tt | 0.810 | V | logic_pins at tt, Configured netlists |
| rst_n_vih_v_slow | rst_n, VIH, slow | 0.706 | V | logic_pins at slow, Configured netlists |
| rst_n_vih_v_fast | rst_n, VIH, fast | 0.894 | V | logic_pins at fast, Configured netlists |
| rst_n_vih_v_ss_cold_low_rc | rst_n, VIH, ss_cold_low_rc | 0.706 | V | logic_pins at ss_cold_low_rc, Configured netlists |
| rst_n_vih_v_ff_hot_high_rc | rst_n, VIH, ff_hot_high_rc | 0.759 | V | logic_pins at ff_hot_high_rc, Configured netlists |
| rst_n_vih_v_ff_cold_high_rc | rst_n, VIH, ff_cold_high_rc | 0.718 | V | logic_pins at ff_cold_high_rc, Configured netlists |
| rst_n_vih_v_ss_hot_low_rc | rst_n, VIH, ss_hot_low_rc | 0.910 | V | logic_pins at ss_hot_low_rc, Configured netlists |
| rst_n_vih_v_ff_hot_low_res_high_cap | rst_n, VIH, ff_hot_low_res_high_cap | 0.759 | V | logic_pins at ff_hot_low_res_high_cap, Configured netlists |
| rst_n_vih_v_ss_hot_low_res_high_cap | rst_n, VIH, ss_hot_low_res_high_cap | 0.761 | V | logic_pins at ss_hot_low_res_high_cap, Configured netlists |
| rst_n_vih_v_ff_cold_high_res_low_cap | rst_n, VIH, ff_cold_high_res_low_cap | 0.861 | V | logic_pins at ff_cold_high_res_low_cap, Configured netlists |
| rst_n_vih_v_ff_cold_low_res_high_cap | rst_n, VIH, ff_cold_low_res_high_cap | 0.718 | V | logic_pins at ff_cold_low_res_high_cap, Configured netlists |
| rst_n_vih_v_ss_hot_high_rc | rst_n, VIH, ss_hot_high_rc | 0.761 | V | logic_pins at ss_hot_high_rc, Configured netlists |
| test_vil_v_tt | test, VIL, tt | 0.822 | V | logic_pins at tt, Configured netlists |
| test_vil_v_slow | test, VIL, slow | 0.711 | V | logic_pins at slow, Configured netlists |
| test_vil_v_fast | test, VIL, fast | 0.926 | V | logic_pins at fast, Configured netlists |
| test_vil_v_ss_cold_low_rc | test, VIL, ss_cold_low_rc | 0.711 | V | logic_pins at ss_cold_low_rc, Configured netlists |
| test_vil_v_ff_hot_high_rc | test, VIL, ff_hot_high_rc | 0.776 | V | logic_pins at ff_hot_high_rc, Configured netlists |
| test_vil_v_ff_cold_high_rc | test, VIL, ff_cold_high_rc | 0.715 | V | logic_pins at ff_cold_high_rc, Configured netlists |
| test_vil_v_ss_hot_low_rc | test, VIL, ss_hot_low_rc | 0.936 | V | logic_pins at ss_hot_low_rc, Configured netlists |
| test_vil_v_ff_hot_low_res_high_cap | test, VIL, ff_hot_low_res_high_cap | 0.776 | V | logic_pins at ff_hot_low_res_high_cap, Configured netlists |
| test_vil_v_ss_hot_low_res_high_cap | test, VIL, ss_hot_low_res_high_cap | 0.772 | V | logic_pins at ss_hot_low_res_high_cap, Configured netlists |
| test_vil_v_ff_cold_high_res_low_cap | test, VIL, ff_cold_high_res_low_cap | 0.876 | V | logic_pins at ff_cold_high_res_low_cap, Configured netlists |
| test_vil_v_ff_cold_low_res_high_cap | test, VIL, ff_cold_low_res_high_cap | 0.715 | V | logic_pins at ff_cold_low_res_high_cap, Configured netlists |
| test_vil_v_ss_hot_high_rc | test, VIL, ss_hot_high_rc | 0.772 | V | logic_pins at ss_hot_high_rc, Configured netlists |
| test_vih_v_tt | test, VIH, tt | 0.823 | V | logic_pins at tt, Configured netlists |
| test_vih_v_slow | test, VIH, slow | 0.712 | V | logic_pins at slow, Configured netlists |
| test_vih_v_fast | test, VIH, fast | 0.927 | V | logic_pins at fast, Configured netlists |
| test_vih_v_ss_cold_low_rc | test, VIH, ss_cold_low_rc | 0.712 | V | logic_pins at ss_cold_low_rc, Configured netlists |
| test_vih_v_ff_hot_high_rc | test, VIH, ff_hot_high_rc | 0.777 | V | logic_pins at ff_hot_high_rc, Configured netlists |
| test_vih_v_ff_cold_high_rc | test, VIH, ff_cold_high_rc | 0.716 | V | logic_pins at ff_cold_high_rc, Configured netlists |
| test_vih_v_ss_hot_low_rc | test, VIH, ss_hot_low_rc | 0.937 | V | logic_pins at ss_hot_low_rc, Configured netlists |
| test_vih_v_ff_hot_low_res_high_cap | test, VIH, ff_hot_low_res_high_cap | 0.777 | V | logic_pins at ff_hot_low_res_high_cap, Configured netlists |
| test_vih_v_ss_hot_low_res_high_cap | test, VIH, ss_hot_low_res_high_cap | 0.773 | V | logic_pins at ss_hot_low_res_high_cap, Configured netlists |
| test_vih_v_ff_cold_high_res_low_cap | test, VIH, ff_cold_high_res_low_cap | 0.877 | V | logic_pins at ff_cold_high_res_low_cap, Configured netlists |
| test_vih_v_ff_cold_low_res_high_cap | test, VIH, ff_cold_low_res_high_cap | 0.716 | V | logic_pins at ff_cold_low_res_high_cap, Configured netlists |
| test_vih_v_ss_hot_high_rc | test, VIH, ss_hot_high_rc | 0.773 | V | logic_pins at ss_hot_high_rc, Configured netlists |
| load_ac_least_kohm_tt | Least resistor across each output pair that holds the AC figures, tt | 2 | kohm | output_loads at tt, Schematic of bias, replica, comparator, extracted section_a2 |
| load_ac_least_kohm_slow | Least resistor across each output pair that holds the AC figures, slow | 2 | kohm | output_loads at slow, Schematic of bias, replica, comparator, extracted section_a2 |
| load_ac_least_kohm_fast | Least resistor across each output pair that holds the AC figures, fast | 2 | kohm | output_loads at fast, Schematic of bias, replica, comparator, extracted section_a2 |
| load_ac_least_kohm_ss_cold_low_rc | Least resistor across each output pair that holds the AC figures, ss_cold_low_rc | 2 | kohm | output_loads at ss_cold_low_rc, Schematic of bias, replica, comparator, extracted section_a2 |
| load_ac_least_kohm_ff_hot_high_rc | Least resistor across each output pair that holds the AC figures, ff_hot_high_rc | 5 | kohm | output_loads at ff_hot_high_rc, Schematic of bias, replica, comparator, extracted section_a2 |
| load_ac_least_kohm_ff_cold_high_rc | Least resistor across each output pair that holds the AC figures, ff_cold_high_rc | 2 | kohm | output_loads at ff_cold_high_rc, Schematic of bias, replica, comparator, extracted section_a2 |
| load_ac_least_kohm_ss_hot_low_rc | Least resistor across each output pair that holds the AC figures, ss_hot_low_rc | 2 | kohm | output_loads at ss_hot_low_rc, Schematic of bias, replica, comparator, extracted section_a2 |
| load_ac_least_kohm_ff_hot_low_res_high_cap | Least resistor across each output pair that holds the AC figures, ff_hot_low_res_high_cap | 2 | kohm | output_loads at ff_hot_low_res_high_cap, Schematic of bias, replica, comparator, extracted section_a2 |
| load_ac_least_kohm_ss_hot_low_res_high_cap | Least resistor across each output pair that holds the AC figures, ss_hot_low_res_high_cap | 5 | kohm | output_loads at ss_hot_low_res_high_cap, Schematic of bias, replica, comparator, extracted section_a2 |
| load_ac_least_kohm_ff_cold_high_res_low_cap | Least resistor across each output pair that holds the AC figures, ff_cold_high_res_low_cap | 1 | kohm | output_loads at ff_cold_high_res_low_cap, Schematic of bias, replica, comparator, extracted section_a2 |
| load_ac_least_kohm_ff_cold_low_res_high_cap | Least resistor across each output pair that holds the AC figures, ff_cold_low_res_high_cap | 2 | kohm | output_loads at ff_cold_low_res_high_cap, Schematic of bias, replica, comparator, extracted section_a2 |
| load_ac_least_kohm_ss_hot_high_rc | Least resistor across each output pair that holds the AC figures, ss_hot_high_rc | 5 | kohm | output_loads at ss_hot_high_rc, Schematic of bias, replica, comparator, extracted section_a2 |
| load_least_kohm_tt | Least resistor across each output pair that holds the AC figures and the 1 V tone, tt | 2 | kohm | output_loads at tt, Schematic of bias, replica, comparator, extracted section_a2 |
| load_least_kohm_slow | Least resistor across each output pair that holds the AC figures and the 1 V tone, slow | 5 | kohm | output_loads at slow, Schematic of bias, replica, comparator, extracted section_a2 |
| load_least_kohm_fast | Least resistor across each output pair that holds the AC figures and the 1 V tone, fast | 2 | kohm | output_loads at fast, Schematic of bias, replica, comparator, extracted section_a2 |
| load_least_kohm_ss_cold_low_rc | Least resistor across each output pair that holds the AC figures and the 1 V tone, ss_cold_low_rc | 2 | kohm | output_loads at ss_cold_low_rc, Schematic of bias, replica, comparator, extracted section_a2 |
| load_least_kohm_ff_hot_high_rc | Least resistor across each output pair that holds the AC figures and the 1 V tone, ff_hot_high_rc | 5 | kohm | output_loads at ff_hot_high_rc, Schematic of bias, replica, comparator, extracted section_a2 |
| load_least_kohm_ff_cold_high_rc | Least resistor across each output pair that holds the AC figures and the 1 V tone, ff_cold_high_rc | 5 | kohm | output_loads at ff_cold_high_rc, Schematic of bias, replica, comparator, extracted section_a2 |
| load_least_kohm_ss_hot_low_rc | Least resistor across each output pair that holds the AC figures and the 1 V tone, ss_hot_low_rc | 2 | kohm | output_loads at ss_hot_low_rc, Schematic of bias, replica, comparator, extracted section_a2 |
| load_least_kohm_ff_hot_low_res_high_cap | Least resistor across each output pair that holds the AC figures and the 1 V tone, ff_hot_low_res_high_cap | 5 | kohm | output_loads at ff_hot_low_res_high_cap, Schematic of bias, replica, comparator, extracted section_a2 |
| load_least_kohm_ss_hot_low_res_high_cap | Least resistor across each output pair that holds the AC figures and the 1 V tone, ss_hot_low_res_high_cap | 5 | kohm | output_loads at ss_hot_low_res_high_cap, Schematic of bias, replica, comparator, extracted section_a2 |
| load_least_kohm_ff_cold_high_res_low_cap | Least resistor across each output pair that holds the AC figures and the 1 V tone, ff_cold_high_res_low_cap | 2 | kohm | output_loads at ff_cold_high_res_low_cap, Schematic of bias, replica, comparator, extracted section_a2 |
| load_least_kohm_ff_cold_low_res_high_cap | Least resistor across each output pair that holds the AC figures and the 1 V tone, ff_cold_low_res_high_cap | 5 | kohm | output_loads at ff_cold_low_res_high_cap, Schematic of bias, replica, comparator, extracted section_a2 |
| load_least_kohm_ss_hot_high_rc | Least resistor across each output pair that holds the AC figures and the 1 V tone, ss_hot_high_rc | 5 | kohm | output_loads at ss_hot_high_rc, Schematic of bias, replica, comparator, extracted section_a2 |
| load_tone_error_db_tt | 1 V tone's gain less the AC gain at that load, tt | -0.048 | dB | output_loads at tt, Schematic of bias, replica, comparator, extracted section_a2 |
| load_tone_error_db_slow | 1 V tone's gain less the AC gain at that load, slow | -0.058 | dB | output_loads at slow, Schematic of bias, replica, comparator, extracted section_a2 |
| load_tone_error_db_fast | 1 V tone's gain less the AC gain at that load, fast | -0.022 | dB | output_loads at fast, Schematic of bias, replica, comparator, extracted section_a2 |
| load_tone_error_db_ss_cold_low_rc | 1 V tone's gain less the AC gain at that load, ss_cold_low_rc | -0.065 | dB | output_loads at ss_cold_low_rc, Schematic of bias, replica, comparator, extracted section_a2 |
| load_tone_error_db_ff_hot_high_rc | 1 V tone's gain less the AC gain at that load, ff_hot_high_rc | -0.049 | dB | output_loads at ff_hot_high_rc, Schematic of bias, replica, comparator, extracted section_a2 |
| load_tone_error_db_ff_cold_high_rc | 1 V tone's gain less the AC gain at that load, ff_cold_high_rc | -0.085 | dB | output_loads at ff_cold_high_rc, Schematic of bias, replica, comparator, extracted section_a2 |
| load_tone_error_db_ss_hot_low_rc | 1 V tone's gain less the AC gain at that load, ss_hot_low_rc | -0.004 | dB | output_loads at ss_hot_low_rc, Schematic of bias, replica, comparator, extracted section_a2 |
| load_tone_error_db_ff_hot_low_res_high_cap | 1 V tone's gain less the AC gain at that load, ff_hot_low_res_high_cap | +0.015 | dB | output_loads at ff_hot_low_res_high_cap, Schematic of bias, replica, comparator, extracted section_a2 |
| load_tone_error_db_ss_hot_low_res_high_cap | 1 V tone's gain less the AC gain at that load, ss_hot_low_res_high_cap | +0.014 | dB | output_loads at ss_hot_low_res_high_cap, Schematic of bias, replica, comparator, extracted section_a2 |
| load_tone_error_db_ff_cold_high_res_low_cap | 1 V tone's gain less the AC gain at that load, ff_cold_high_res_low_cap | -0.036 | dB | output_loads at ff_cold_high_res_low_cap, Schematic of bias, replica, comparator, extracted section_a2 |
| load_tone_error_db_ff_cold_low_res_high_cap | 1 V tone's gain less the AC gain at that load, ff_cold_low_res_high_cap | -0.009 | dB | output_loads at ff_cold_low_res_high_cap, Schematic of bias, replica, comparator, extracted section_a2 |
| load_tone_error_db_ss_hot_high_rc | 1 V tone's gain less the AC gain at that load, ss_hot_high_rc | -0.054 | dB | output_loads at ss_hot_high_rc, Schematic of bias, replica, comparator, extracted section_a2 |

## Runs

36 runs of which 0 failed, 2 at once, in 24.1 minutes of wall time.

# Crossings

Written by `make crossings` (benches/crossings.py) on 2026-12-25: each block's shortest bench once
at the four corners between the locked ones, schematic netlists (benches/crossings.toml).

| bench | corner | figures |
|---|---|---|
| amp | ss_rclow | idd_ua 331, adc_db 57.32, ugb_mhz 59.61, pm_deg 50.7, gain_at_180_db 8.902, cm_err_mv 0.3188 |
| amp | ff_rchigh | idd_ua 347, adc_db 47.72, ugb_mhz 58.6, pm_deg 72.44, gain_at_180_db 17.43, cm_err_mv 0.4047 |
| amp | ff_hot_lowv | idd_ua 342.1, adc_db 47.59, ugb_mhz 53.4, pm_deg 70.23, gain_at_180_db 17.87, cm_err_mv 0.4551 |
| amp | ss_cold_highv | idd_ua 339.3, adc_db 57.67, ugb_mhz 74.92, pm_deg 57.64, gain_at_180_db 9.066, cm_err_mv 0.2933 |
| rail | ss_rclow | pm_deg 80.2, vdda_v 1.492, headroom_v 0.1279, t_settle_us 0.26 |
| rail | ff_rchigh | pm_deg 74.59, vdda_v 1.018, headroom_v 0.9619, t_settle_us 0.2462 |
| rail | ff_hot_lowv | pm_deg 72.13, vdda_v 1.015, headroom_v 0.605, t_settle_us 0.2419 |
| rail | ss_cold_highv | pm_deg 77.26, vdda_v 1.495, headroom_v 0.4847, t_settle_us 0.2613 |
| bias | ss_rclow | t_ok_us 0.3053, vcm_v 0.7169, iset_ua 9.906, ipd_na 11.35 |
| bias | ff_rchigh | t_ok_us 0.4231, vcm_v 0.5986, iset_ua 10.1, ipd_na 45.67 |
| bias | ff_hot_lowv | t_ok_us 0.3125, vcm_v 0.5974, iset_ua 10.01, ipd_na 39.4 |
| bias | ss_cold_highv | t_ok_us 0.4491, vcm_v 0.7182, iset_ua 10.01, ipd_na 12.9 |
| cm | ss_rclow | vocm_err_mv 0.3088 |
| cm | ff_rchigh | vocm_err_mv 0.3935 |
| cm | ff_hot_lowv | vocm_err_mv 0.4427 |
| cm | ss_cold_highv | vocm_err_mv 0.2898 |

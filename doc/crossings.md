# Crossings

Written by `make crossings` (benches/crossings.py) on 2026-12-24: each block's shortest bench once
at the four corners between the locked ones, schematic netlists (benches/crossings.toml).

| bench | corner | figures |
|---|---|---|
| amp | ss_rclow | idd_ua 332.8, adc_db 57.4, ugb_mhz 59.84, pm_deg 140.8, cm_err_mv 0.3135 |
| amp | ff_rchigh | idd_ua 347.1, adc_db 47.72, ugb_mhz 58.67, pm_deg 147.1, cm_err_mv 0.403 |
| amp | ff_hot_lowv | idd_ua 342.3, adc_db 47.59, ugb_mhz 53.45, pm_deg 146.6, cm_err_mv 0.4533 |
| amp | ss_cold_highv | idd_ua 339.5, adc_db 57.68, ugb_mhz 75, pm_deg 142, cm_err_mv 0.2928 |
| rail | ss_rclow | pm_deg 79.87, vdda_v 1.492, headroom_v 0.1279, t_settle_us 0.2562 |
| rail | ff_rchigh | pm_deg 74.02, vdda_v 1.018, headroom_v 0.9619, t_settle_us 0.2441 |
| rail | ff_hot_lowv | pm_deg 71.68, vdda_v 1.015, headroom_v 0.605, t_settle_us 0.2399 |
| rail | ss_cold_highv | pm_deg 76.33, vdda_v 1.495, headroom_v 0.4847, t_settle_us 0.2585 |
| bias | ss_rclow | t_ok_us 0.5183, vcm_v 0.7169, iset_ua 9.906, ipd_na 6.702 |
| bias | ff_rchigh | t_ok_us 0.7567, vcm_v 0.5986, iset_ua 10.1, ipd_na 22.65 |
| bias | ff_hot_lowv | t_ok_us 0.5435, vcm_v 0.5974, iset_ua 10.01, ipd_na 19.59 |
| bias | ss_cold_highv | t_ok_us 0.7971, vcm_v 0.7182, iset_ua 10.01, ipd_na 7.197 |
| cm | ss_rclow | vocm_err_mv 0.3088 |
| cm | ff_rchigh | vocm_err_mv 0.3934 |
| cm | ff_hot_lowv | vocm_err_mv 0.4427 |
| cm | ss_cold_highv | vocm_err_mv 0.2898 |

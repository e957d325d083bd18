# A file that is not TOML
[liberty
delay_threshold_pct = 70

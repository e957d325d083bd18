# Thresholds whose delay point lies below the lower slew point
[liberty]
delay_threshold_pct = 50
slew_lower_pct = 55
slew_upper_pct = 85
margin_pct = 10
slews_ns = [0.03, 1.5]
loads_pf = [0.0005, 0.008]
constraint_slews_ns = [0.03, 1.5]
walk_load_pf = 0.002
walk_slew_ns = 0.05
push_out_pct = 10
nominal_slew_ns = 1.5
nominal_load_pf = 0.002

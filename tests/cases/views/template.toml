# Template of the views tests: a site, and the Liberty grid of rise_first.lib with its nominal point
# between the index entries of every table

[template]
site = "vw_site"
height = 7.56
site_width = 0.48
rail_width = 0.44

[liberty]
delay_threshold_pct = 70
slew_lower_pct = 55
slew_upper_pct = 85
margin_pct = 10
slews_ns = [0.1, 0.5]
loads_pf = [0.001, 0.004]
constraint_slews_ns = [0.1, 0.5]
walk_load_pf = 0.002
walk_slew_ns = 0.05
push_out_pct = 10
nominal_slew_ns = 0.3
nominal_load_pf = 0.002

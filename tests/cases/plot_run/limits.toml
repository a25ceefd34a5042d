# Limits of the made-up run beside this file
# Hand-written. Two corners whose names share a prefix, three trim samples,
# and psrr runs at one corner alone.

kind = "models"
kit = "sky130"

[[corner]]
name = "slow"
process = "ss"
vdd = 3.0
temp = -40

[[corner]]
name = "slow_lowres"
process = "ss"
vdd = 3.0
temp = -40

[[spec]]
name = "trim_error_20u"
figure = "trim.error_20u_pct"
min = -1.0
max = 1.0
samples = 3
corners = ["slow", "slow_lowres"]

[[spec]]
name = "trim_error_5u"
figure = "trim.error_5u_pct"
min = -2.5
max = 2.5
samples = 3
corners = ["slow", "slow_lowres"]

[[spec]]
name = "drift_20u"
figure = "drift.box_20u_ppm"
max = 200

[[spec]]
name = "psrr_1mhz"
figure = "psrr.rejection_1mhz_db"
min = 40

[[spec]]
name = "settle_fast_ramp"
figure = "ramp_fast.settle_us"
max = 20
at = {temp = [-40, 105]}

# ---------------------------------------------------------------------------
# central.limits.toml    Limits of the small gather configuration
# ---------------------------------------------------------------------------
kind = "cells"
kit  = "ihp-sg13g2"

[[corner]]
name    = "typ_1p20V_25C"
process = "tt"
vdd     = 1.20
temp    = 25

[[corner]]
name    = "slow_1p08V_125C"
process = "ss"
vdd     = 1.08
temp    = 125

[[spec]]
name   = "c2r_vs_kit"
figure = "compare_c2r.worst_delay_ratio"
max    = 1.0

[[spec]]
name   = "ac2p_vs_kit"
figure = "compare_ac2p.worst_delay_ratio"
max    = 1.0

[[spec]]
name   = "hbctl_vs_kit"
figure = "compare_hbctl.worst_delay_ratio"
max    = 1.0

[[spec]]
name   = "mutex_losing_peak"
figure = "mutex.losing_peak_pct"
max    = 10
unit   = "%"
at     = {vdd = [1.2, 0.5], temp = [-40, 25]}

[[spec]]
name   = "mutex_winning_level"
figure = "mutex.winning_level_pct"
min    = 90
unit   = "%"
at     = {vdd = [1.2, 0.5], temp = [-40, 25]}

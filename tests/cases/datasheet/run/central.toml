# ---------------------------------------------------------------------------
# central.toml    Small sign-off configuration for the gather tests
# ---------------------------------------------------------------------------
include = "tests/cases/datasheet/run/central.limits.toml"

[[bench]]
name = "mutex"
deck = "benches/mutex.sp"
post = "python3 benches/mutex.py"

[[spec]]
name    = "mutex_tau"
figure  = "mutex.tau_gate_delays"
stretch = true
about   = "resolution time constant, no limit"

[[bench]]
name = "compare_c2r"
deck = "benches/compare_c2r.sp"
post = "python3 benches/compare.py --cycles 2 a_rise a_fall"

[[bench]]
name = "compare_ac2p"
deck = "benches/compare_ac2p.sp"
post = "python3 benches/compare.py --cycles 2 a_rise p_rise"

[[bench]]
name = "compare_hbctl"
deck = "benches/compare_hbctl.sp"
post = "python3 benches/compare.py --cycles 2 rin_rise_rout rin_rise_en"

[[spec]]
name    = "c2r_energy_vs_kit"
figure  = "compare_c2r.energy_ratio"
max     = 1.0
stretch = true
about   = "energy ratio"

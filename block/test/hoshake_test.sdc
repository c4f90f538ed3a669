# ---------------------------------------------------------------------------
# hoshake_test.sdc    Loop breaks and bundled-data bounds of the test block
# ---------------------------------------------------------------------------
current_design hoshake_test

# ===========================================================================
# Handshake loops
# ===========================================================================

# Stage 1's AIN and the grant holding a client's mutex request: return
# paths, never bundled
set_disable_timing -from A1 -to X [get_cells {u_hold1 u_hold2}]
set_disable_timing -from A2 -to X [get_cells {u_hold1 u_hold2}]

# Stage 2 acknowledge into stage 1's request output: a return path
set_disable_timing -from AOUT -to ROUT [get_cells u_ctl1]

# ===========================================================================
# Ports
# ===========================================================================
set_input_transition 0.0966 [all_inputs]
set_load 0.0234 [all_outputs]

# ===========================================================================
# Bundled data
# ===========================================================================

# Entry: client data through the select, launched by a grant. OpenSTA
# accepts no grant pin as a start point, so the bound runs from the client
# request port through the grant. Before layout at tt 1.2 V, the grant comes
# 0.27 to 0.39 ns after the request and stage 1's EN falls 0.40 to 0.44 ns
# after the grant, so the data may take 0.39 + 0.40 / 1.1 = 0.75 ns with its
# setup for a 10 % margin, and the bound of 0.74 ns lies inside that. Where
# the grant comes sooner the bound is looser than the margin rule, which
# scripts/block_timing.py checks from the grant itself. OpenSTA adds the
# latch's setup and hold.
set_max_delay 0.74 -rise_through [get_pins {u_mutex/G1 u_mutex/G2}] \
  -to [get_pins u_stage1_*/D]
set_min_delay 0.0 -rise_through [get_pins {u_mutex/G1 u_mutex/G2}] \
  -to [get_pins u_stage1_*/D]

# Stage 1 to stage 2: launched as stage 1's EN rises. The request path from
# stage 1's RIN to stage 2's EN falling takes 0.465 ns before layout, so the
# data may take 0.42 ns with its setup.
set_max_delay 0.42 -through [get_pins u_stage1_*/Q] -to [get_pins u_stage2_*/D]
set_min_delay 0.0  -through [get_pins u_stage1_*/Q] -to [get_pins u_stage2_*/D]

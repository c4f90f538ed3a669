# ---------------------------------------------------------------------------
# dont_touch.tcl    Freeze every instance and net of the test block
# ---------------------------------------------------------------------------
set signal_nets [get_nets *]

# Supplies first, because global_connect skips an instance once it is marked
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_dont_touch [get_cells *]
set_dont_touch $signal_nets

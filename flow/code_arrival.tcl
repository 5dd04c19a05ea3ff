# ------------------------------------------------------------------------------
# code_arrival.tcl   line-code arrivals at ss, tt and ff
# ------------------------------------------------------------------------------
# FINAL_ODB, FINAL_SDC, FINAL_SPEF, the Liberty lists SS_LIBS, TT_LIBS and
# FF_LIBS, and ARRIVAL_REPORT are set by benches/flow.py.

suppress_message STA 1212

# ------------------------------------------------------------------------------
# Routed design at three Liberty corners
# ------------------------------------------------------------------------------

set corners {ss tt ff}
define_corners {*}$corners
foreach corner $corners {
  foreach library $::env([string toupper $corner]_LIBS) {
    read_liberty -corner $corner $library
  }
}

read_db  $::env(FINAL_ODB)
read_sdc $::env(FINAL_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FINAL_SPEF)

# ------------------------------------------------------------------------------
# Arrivals of the line pins
# ------------------------------------------------------------------------------
# The arrivals keep the SDC's 5 % derate, late on the latest and early on the
# earliest, so the skew taken from them is the one the data checks close.

set line_pins [get_ports {coarse[*] rise_t[*] fall_t[*] pol}]
set report [open $::env(ARRIVAL_REPORT) w]
puts $report "time_unit [sta::unit_scale time]"
foreach corner $corners {
  foreach pin $line_pins {
    sta::redirect_string_begin
    report_arrival -scene $corner -digits 3 $pin
    set entries [string map {"\n" " "} [string trim [sta::redirect_string_end]]]
    puts $report "$corner [get_full_name $pin] $entries"
  }
}
puts $report "end"
close $report

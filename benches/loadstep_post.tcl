# Settling figures of the load-step bench, read from loadstep.dat
source [file join [file dirname [file normalize [info script]]] lib measure.tcl]

proc settle_after {times values from to band} {
    lassign [measure::window $times $values $from $to] window_times window_values
    set level [measure::average $times $values [expr {$to - 1e-6}] $to]
    return [expr {1e6 * [measure::settle_time $window_times $window_values $from $level $band]}]
}

set data [measure::read_wrdata [file join $env(SIGNOFF_DIR) loadstep.dat] 1]
set times [dict get $data time]
set vout [lindex [dict get $data values] 0]

# the 0.5 mA level must come back after both steps, or the settling below is to a wrong level
set before [measure::average $times $vout 4e-6 5e-6]
set after [measure::average $times $vout 19e-6 20e-6]
if {abs($after - $before) > 0.010} {
    error "VOUT ends [format %.1f [expr {1000 * ($after - $before)}]] mV from its level before the steps: regulation did not recover"
}

# edges start at 5 us (0.5 to 20 mA) and 12 us (20 to 0.5 mA); levels from the last 1 us of each plateau
puts "settle_rise_us = [format %.4f [settle_after $times $vout 5e-6 12e-6 0.010]]"
puts "settle_fall_us = [format %.4f [settle_after $times $vout 12e-6 20e-6 0.010]]"

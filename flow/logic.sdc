# ----------------------------------------------------------------------------
# logic.sdc  timing constraints of the logic, 40 MHz on clk
# ----------------------------------------------------------------------------

set period 25.0
set io_delay [expr {0.2 * $period}]

# ---- Clock ----

create_clock -name clk -period $period [get_ports clk]

# ---- Derates ----

set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late  1.05 -cell_delay -net_delay

# ---- Ports ----

# osc comes from the analog comparator, asynchronous to clk, and lands only on the first flop of
# the search's two-flop synchroniser. Its path is bounded to one period but not held, because a
# sample taken a clock late only moves an edge by one clock and the second flop gives the first
# a whole period to settle.
set osc [get_ports osc]
set_max_delay $period -ignore_clock_latency -from $osc
set_false_path -hold -from $osc

set inputs [list]
foreach port [all_inputs -no_clocks] {
    if {[get_name $port] ne "osc"} {
        lappend inputs $port
    }
}
set_input_delay  $io_delay -clock clk $inputs
set_output_delay $io_delay -clock clk [all_outputs]

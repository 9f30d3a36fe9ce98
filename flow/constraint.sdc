# ------------------------------------------------------------------------------
# constraint.sdc  Timing constraints of the wake-up sequencer
# ------------------------------------------------------------------------------
source /opt/signoff/sdc.tcl

set period      15.625
set asynchronous [get_ports {EN MODEIN QTRIM[*] QTRIMW[*] BANKIN[*]}]

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------
create_clock -name CLK -period 15.625 [get_ports CLK]
set_clock_uncertainty -setup 0.20 [get_clocks CLK]
set_clock_uncertainty -hold  0.05 [get_clocks CLK]

# ------------------------------------------------------------------------------
# Drivers and loads
# ------------------------------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load         0.010                         [all_outputs]
set_max_fanout   8                             [current_design]

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
# EN, MODEIN and the three words change at any time and are re-synchronised
# inside. Their paths keep a bound of a fifth of the period, so that the bits
# of a word land within one cycle of each other, and carry no hold check.
set_input_delay 0.0 -clock CLK $asynchronous
set_max_delay   -ignore_clock_latency [expr {0.2 * $period}] -from $asynchronous
set_false_path  -hold -from $asynchronous

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------
# Outputs leave straight from registers and hold for whole cycles. The
# budget leaves 30 % of the period to the wiring and the receiver outside.
set outside [at_mean_arrival CLK]
set_output_delay {*}$outside -max [expr {0.3 * $period}] [all_outputs]
set_output_delay {*}$outside -min 0.0                    [all_outputs]

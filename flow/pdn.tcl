# ------------------------------------------------------------------------------
# pdn.tcl  Supply grid of the sequencer macro, no core ring
# ------------------------------------------------------------------------------
# The platform's grid rings the core on the top metals, which needs a 17.5 um
# margin. The macro instead takes its supplies on top-metal stripes, so that
# the margin stays small and the density rules see filled area.

# ------------------------------------------------------------------------------
# Global connections
# ------------------------------------------------------------------------------
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# ------------------------------------------------------------------------------
# Grid
# ------------------------------------------------------------------------------
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1 TopMetal2}
add_pdn_stripe -grid {grid} -layer {Metal1}    -width {0.44} -pitch {7.56} -offset {0} -followpins
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width {2.20} -pitch {30.0} -offset {8.0}
add_pdn_stripe -grid {grid} -layer {TopMetal2} -width {2.20} -pitch {30.0} -offset {8.0}
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
add_pdn_connect -grid {grid} -layers {TopMetal1 TopMetal2}

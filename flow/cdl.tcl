# ------------------------------------------------------------------------------
# cdl.tcl  Routed gate netlist against the kit's cell CDL
# ------------------------------------------------------------------------------
read_db $::env(BUCINA_ODB)
write_cdl -masters $::env(BUCINA_MASTERS) $::env(BUCINA_CDL)

* the routed buffers of routed.cdl with the kit's cells
$header
.include $cells
.include $netlist
vsupply  vdd   0  1.2
va0      a0    0  1.2
va1      a1    0  0
xdut     $pins  buffers
.control
op
print v(y0) v(y1)
.endc
.end

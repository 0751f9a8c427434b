* spice_io_no_subckt : deck calling a subcircuit it never defines
* ------------------------------------------------------------------------

vin   IN  0   dc 1
r1    IN  OUT 1k
x1    OUT 0   absent_cell

.control
set num_threads=1
op
let out_v = v(OUT)
print out_v
.endc
.end

* spice_io_rc : RC step with a known settling time
* ------------------------------------------------------------------------
* R C is 1 us, so OUT stays within 1 % of 1 V from ln(100) us, 4.605 us.

vin   IN  0   dc 0 pwl(0 0 1n 1)
r1    IN  OUT 1k
c1    OUT 0   1n
btemp tsense 0 v=temper

.control
set num_threads=1
tran 10n 10u 0 10n
let out = v(OUT)
let temp_c = v(tsense)[0]
let out_end = out[length(time) - 1]
print temp_c out_end
set wr_singlescale
set wr_vecnames
wrdata wave.txt out
.endc
.end

* noise : noise figure of the wake-up LNA, 0.4 to 0.95 GHz
* ------------------------------------------------------------------------
* F = 1 + (vn_in^2 - 4 k T_sim RS) / (4 k T0 RS) with T0 = 290 K: the
* source resistor's noise at the simulation's temperature is taken out of
* the input-referred noise, and the standard source's is put in. T_sim is
* the temperature that the operating point printed.

xdut VDD 0 RFIN RFOUT PWR_N PRE BOOST TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 lna

vsup VDD   0 dc {vdd}
vpwr PWR_N 0 dc 0
vpre PRE   0 dc 0
vbst BOOST 0 dc 0
vs   src   0 dc 0 ac 1
rs   src   RFIN 50
cl   RFOUT 0 200f

.include $ROOT/netlist/lna_trim.inc

.control
op
let temp_c = v(lna_temp)
print temp_c
set tsim = "$&temp_c"
noise v(RFOUT) vs lin 23 0.4e9 0.95e9
* the integrated totals come last; the spectra are the plot before them
setplot previous
let f = 1 + (inoise_spectrum^2 - 4 * 1.380649e-23 * ($tsim + 273.15) * 50) / (4 * 1.380649e-23 * 290 * 50)
let nf_db = 10 * log10(f)
let nf_max_db = vecmax(nf_db)
let nf_min_db = vecmin(nf_db)
print nf_max_db nf_min_db
* output noise at 100 kHz, where the mirror's and VCAS's filters act; a
* run of one point writes no spectrum, so two are run and the first read
noise v(RFOUT) vs lin 2 1e5 2e5
setplot previous
let out_noise_100k_nv = onoise_spectrum[0] * 1e9
print out_noise_100k_nv
.endc
.end

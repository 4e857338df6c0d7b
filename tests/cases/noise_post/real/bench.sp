noise post check: the contract's control lines on a small amplifier
.include cells.spice
xdut in ref out vdd 0 amp
VDD vdd 0 {vdd}
VREF ref 0 1.5
VIN in ref dc 0 ac 1
CL out ref 100p
Ekelvin kelvin 0 vol='temper+273.15'
.control
set filetype=ascii
op
let idd_ua = -i(vdd)*1e6
let kelvin = v(kelvin)
print idd_ua kelvin
noise v(out) vin dec 20 20 20k 1
* ngspice's own integral of the band, for the comparison
let band_uv = inoise_total*1e6
print band_uv
setplot previous
write noise_a.raw
noise v(out) vin dec 20 20 20k 1
setplot previous
write noise_b.raw
.endc
.end

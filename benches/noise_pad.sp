* Noise figure calculation check
* Matched 6.02 dB pi attenuator (power loss of exactly 4) between noiseless 50-ohm ports. Its noise figure
* is 1 + (L - 1) T / 290 at its own temperature T, the value the noise bench must
* reproduce at every corner.
vsrc src 0 dc 0 ac 1
rport src in 50 noisy=0
rshunt1 in 0 150
rseries in out 37.5
rshunt2 out 0 150
rload out 0 50 noisy=0
btemp k_temp 0 v=temper

.control
op
let kelvin = v(k_temp) + 273.15
* KLU, set for every deck of this configuration, does not support the noise analysis.
option sparse
noise v(out) vsrc lin 1 1e9 1e9
let source = 4 * 1.380649e-23 * 290 * 50
let nf_db = 10 * log10(1 + inoise_spectrum^2 / source)
let loss = 4
let nf_expected_db = 10 * log10(1 + (loss - 1) * kelvin / 290)
let nf_error_db = nf_db - nf_expected_db
print nf_db nf_expected_db nf_error_db
.endc
.end

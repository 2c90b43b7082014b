resistor noise: thermal noise of the kit's poly resistors in .noise
* Each resistor hangs from a node fed by a zero current source, so the .noise
* transfer is its own resistance R and its output noise must be 4kTR. An ideal
* 1 kOhm resistor gives 4kT at the run's temperature.

* ideal reference
iref 0 nref dc 0 ac 1
rref nref 0 1k

* rppd, 0.5 um by 10 um
ippd 0 nppd dc 0 ac 1
xppd nppd 0 0 rppd w=0.5u l=10u

* rsil, 0.5 um by 10 um
isil 0 nsil dc 0 ac 1
xsil nsil 0 0 rsil w=0.5u l=10u

.control
set num_threads=1
set sqrnoise

* measure 4kT on the ideal resistor
noise v(nref) iref dec 5 1k 100k
setplot noise1
let fourkt = onoise_spectrum[0]/1k
echo 4kT at this temperature: $&fourkt J

* compare rppd with 4kTR
noise v(nppd) ippd dec 5 1k 100k
setplot noise3
let resistance = sqrt(onoise_spectrum[0]/inoise_spectrum[0])
let rppd_noise_ratio = onoise_spectrum[0]/(noise1.fourkt*resistance)
echo rppd: $&resistance Ohm
print rppd_noise_ratio

* compare rsil with 4kTR
noise v(nsil) isil dec 5 1k 100k
setplot noise5
let resistance = sqrt(onoise_spectrum[0]/inoise_spectrum[0])
let rsil_noise_ratio = onoise_spectrum[0]/(noise1.fourkt*resistance)
echo rsil: $&resistance Ohm
print rsil_noise_ratio
rusage time
.endc
.end

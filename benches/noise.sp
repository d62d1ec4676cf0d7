* Alpnull input-referred noise in park mode
.options num_threads=1
.param calibrate=0 clock=0 supply_start=1
.include common/parked.spice

* Noiseless 10 kOhm electrodes with the test source between them
vcm srcn 0 0.45
vin srcp srcn dc 0 ac 1
rsrcp srcp inp 10k noisy=0
rsrcn srcn inn 10k noisy=0

.control
set num_threads=1
noise v(outp, outn) vin lin 1 40k 40k 1
setplot noise1
let vn_40k_nv = 1e9 * inoise_spectrum[0]
print vn_40k_nv
print all > noise_contributors.txt
rusage
.endc
.end

* Alpnull input-referred noise density in park mode
.options num_threads=1
.param calibrate=0 clock=0 supply_start=1
.include common/parked.spice

* Noiseless 10 kOhm electrodes with the test source between them
vcm srcn 0 0.45
vin srcp srcn dc 0 ac 1
rsrcp srcp inp 10k noisy=0
rsrcn srcn inn 10k noisy=0

* Hold the operating point with a servo into the folding nodes that is open at 40 kHz.
* Park mode has no DC feedback, so without it the outputs rail on the OTA offset.
* Its pole is at 0.16 nHz, and a servo 100 times slower gives the same density at 10 Hz.
eservo servo 0 outp outn 1
rservo servo servo_filtered 1e9 noisy=0
cservo servo_filtered 0 1
gservo xdut.fp xdut.fn servo_filtered 0 1u
.nodeset v(outp)=0.6 v(outn)=0.6

.control
set num_threads=1
op
print v(outp) v(outn)

* Read the 40 kHz point first, as the noise bench does
noise v(outp, outn) vin lin 1 40k 40k 1
setplot noise1
let vn_40k_nv = 1e9 * inoise_spectrum
print vn_40k_nv

* Sweep the density from 10 Hz to 200 kHz, five points a decade
* The sweep leaves its integrated-noise plot current, so step back to its spectrum.
noise v(outp, outn) vin dec 5 10 200k
setplot previous
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata noise_density.dat inoise_spectrum
rusage all
.endc
.end

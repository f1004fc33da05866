noise: input-referred noise of the core with the input chopper held, trim_tap at the typical code, srf_buf as load
* Row noise (and noise_stretch). .noise from the differential input source VD (in series with the plus electrode,
* both electrodes 10 kOhm noisy=0) to the selected taps TOP - TON (the buffer inputs). Figure: the white floor as
* the rms mean over 3 to 5 kHz, vn_nv = sqrt(mean of the input PSD over 41 points), in nV/rtHz; also the input
* noise at 4 kHz (vn4k_nv). ngspice has no periodic noise analysis: this is an estimate of the chopped floor from a
* static .noise with the chopper held in phase 1 (clocked-circuit noise, folding by the SRF hold and the chopper
* are not in it).
.param vos_e=0 vz=0 iz=0 pol=-1 vin_dm=1 vin_cm=0
.include "../trim/typical_code.spice"
.include "inc/core_loads.sp"
.include "inc/servo_off.sp"
.control
set num_threads=1
noise v(bop,bon) vd lin 41 3k 5k
setplot noise1
let psd = inoise_spectrum*inoise_spectrum
let vn = 1e9*sqrt(mean(psd))
let v4 = 1e9*inoise_spectrum[20]
echo "vn_nv = $&vn"
echo "vn4k_nv = $&v4"
.endc
.end

servo_supply: supply current of the chopped channel with +-50 mV of electrode offset and C_S preset
* Own row supply_offset. The whole channel as benches/channel.sp with no tone, the servo carrying the offset's
* current: two runs, +50 mV and -50 mV, each with C_S preset to the settled Vc of loop_servo's bisection at tt
* (+-0.3873 V, schematic, this servo). Figure: idd_ua, the larger of the two VDD currents, each averaged over 8 whole
* chopping periods from 3 ms (measured in the deck: a failed average voids the run).
.param tone_dm=0 tone_cm=0 ftone=40 vos_e=50m chop_en=1 servo_en=1 t_rst=10u ac_dm=0 ac_cm=0
.param cs_pre=0.3873 vcs_cm={1.3-abs(cs_pre)/2} t_pre=5u st1=0 st2=0 st3=0 st4=0 ts1=1 ts2=2 ts3=3
.include "../trim/typical_code.spice"
.include "../ip/gimchopina.sp"
.include "inc/harness.sp"
.options klu
.save i(vdd) v(outp) v(outn)
.control
set num_threads=1
tran 0.5u 5.01m 0 2u
meas tran idd_p avg i(vdd) from=3m to=5m
let ip = -1e6*idd_p
echo "idd_ua_p = $&ip"
set ipv = "$&ip"
alterparam vos_e=-50m
alterparam cs_pre=-0.3873
reset
tran 0.5u 5.01m 0 2u
meas tran idd_m avg i(vdd) from=3m to=5m
let im = -1e6*idd_m
echo "idd_ua_m = $&im"
let ia = $ipv
let iw = (ia+im+abs(ia-im))/2
echo "idd_ua = $&iw"
.endc
.end

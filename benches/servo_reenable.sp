servo_reenable: output step when the servo is enabled again after a 1 s hold, whole channel
.param tone_dm=0 tone_cm=0 ftone=40 vos_e=0 chop_en=1 servo_en=1 t_rst=1 ac_dm=0 ac_cm=0
.param st1=0 st2=0 st3=0 st4=0 ts1=1 ts2=2 ts3=3 t_pre=10u
.param cs_pre=0 vcs_cm={1.3-abs(cs_pre)/2}
.include "../trim/typical_code.spice"
.include "../ip/gimchopina.sp"
.include "inc/harness.sp"
.include "inc/cs_holder.sp"
.options klu

* RST_N low holds P1 and SEN low from the preset to t_rst. Its release starts the clock, and SEN rises at the first
* delayed chop edge, so the servo and the choppers start together. Each electrode offset (0 and +-50 mV) first has
* its settled Vc found with RST_N released at 10 us (inc/servo_settle.sp), which is what C_S holds on a die at rest.
* Its preset then runs twice, released after 1 s and after 1 ms. Both runs start from the same C_S, so their
* difference is what the hold did to the pins.
* Breakpoints every 2 us from t_rst on stand in for the chopped benches' 2 us largest step, which would make the
* hold itself cost 500,000 steps.
VCOMB comb 0 pulse(0 1 {t_rst} 2u 2u 0 4u)
RCOMB comb 0 1k
* Breakpoints 20 ns before and 20 and 40 ns after each CLK8K edge of the 13 clock periods that follow the release.
* Without them the records released at 1 s were refused by the clock check at slow and fast: the simulator took a
* rising edge in one 60-80 ns step, past the end of the clock's 20 ns ramp, and clkgen's divider flop toggled twice
* there (P1 fell and rose again 270 us after the release). Near 1 s the pulse source did not always keep its own
* ramp-end breakpoint (it did in the same records at 1 ms); these vertices are absolute times. The largest step is
* 0.2 ms so that ngspice's least breakpoint spacing (5e-5 of it, 10 ns) keeps them all.
.func te(k) {t_rst+20u+k/fclk}
.func tf(k) {t_rst+20u+(k+0.5)/fclk}
VEDGE edge 0 pwl(0 0
+ {te(0)-20n} 0 {te(0)+20n} 0 {te(0)+40n} 0 {tf(0)-20n} 0 {tf(0)+20n} 0 {tf(0)+40n} 0
+ {te(1)-20n} 0 {te(1)+20n} 0 {te(1)+40n} 0 {tf(1)-20n} 0 {tf(1)+20n} 0 {tf(1)+40n} 0
+ {te(2)-20n} 0 {te(2)+20n} 0 {te(2)+40n} 0 {tf(2)-20n} 0 {tf(2)+20n} 0 {tf(2)+40n} 0
+ {te(3)-20n} 0 {te(3)+20n} 0 {te(3)+40n} 0 {tf(3)-20n} 0 {tf(3)+20n} 0 {tf(3)+40n} 0
+ {te(4)-20n} 0 {te(4)+20n} 0 {te(4)+40n} 0 {tf(4)-20n} 0 {tf(4)+20n} 0 {tf(4)+40n} 0
+ {te(5)-20n} 0 {te(5)+20n} 0 {te(5)+40n} 0 {tf(5)-20n} 0 {tf(5)+20n} 0 {tf(5)+40n} 0
+ {te(6)-20n} 0 {te(6)+20n} 0 {te(6)+40n} 0 {tf(6)-20n} 0 {tf(6)+20n} 0 {tf(6)+40n} 0
+ {te(7)-20n} 0 {te(7)+20n} 0 {te(7)+40n} 0 {tf(7)-20n} 0 {tf(7)+20n} 0 {tf(7)+40n} 0
+ {te(8)-20n} 0 {te(8)+20n} 0 {te(8)+40n} 0 {tf(8)-20n} 0 {tf(8)+20n} 0 {tf(8)+40n} 0
+ {te(9)-20n} 0 {te(9)+20n} 0 {te(9)+40n} 0 {tf(9)-20n} 0 {tf(9)+20n} 0 {tf(9)+40n} 0
+ {te(10)-20n} 0 {te(10)+20n} 0 {te(10)+40n} 0 {tf(10)-20n} 0 {tf(10)+20n} 0 {tf(10)+40n} 0
+ {te(11)-20n} 0 {te(11)+20n} 0 {te(11)+40n} 0 {tf(11)-20n} 0 {tf(11)+20n} 0 {tf(11)+40n} 0
+ {te(12)-20n} 0 {te(12)+20n} 0 {te(12)+40n} 0 {tf(12)-20n} 0 {tf(12)+20n} 0 {tf(12)+40n} 0)
REDGE edge 0 1k
* The records take a 0.5 us print step as the chopped benches do.
.save v(csp) v(csn) v(outp) v(outn) v(x1.sen) v(x1.p1) v(x1.srf) i(vhold) @cs[i]
.control
set num_threads=1
set vc = 0
set cm = 1.3
foreach k 0 1 -1
  let offset = 50e-3*$k
  alterparam vos_e = $&offset
  if $k = 0
    set tag = 0
  end
  if $k = 1
    set tag = p
* first trial at 8 x the offset, where servo_gm2 about cancels it, the midpoint 0.2 V lower (servo_gm1's CMFB holds
* the higher pin); the runs then solve both
    set vc = 0.4
    let c = $cm - 0.2
    set cm = "$&c"
  end
  if $k = -1
    set tag = m
    let mirror = -$vc_p
    set vc = "$&mirror"
  end

* settled Vc at this offset
  alterparam t_rst = 10u
  .include "inc/servo_settle.sp"
  set vc_{$tag} = "$vc"
  let ires_pa = 1e12*$ires
  echo "vc_{$tag}_v = $vc"
  echo "settle_res_{$tag}_pa = $&ires_pa"
  echo "settle_runs_{$tag} = $runs"

* holds of 1 s and of 1 ms from that preset
  alterparam cs_pre = $vc
  alterparam vcs_cm = $cm
  alterparam t_rst = 1
  reset
  tran 0.5u 1.0016 0 0.2m
  write servo_reenable_{$tag}_long.raw v(csp) v(csn) v(outp) v(outn) v(x1.sen) v(x1.p1) v(x1.srf)
  alterparam t_rst = 1m
  reset
  tran 0.5u 2.6m 0 0.2m
  write servo_reenable_{$tag}_short.raw v(csp) v(csn) v(outp) v(outn) v(x1.sen) v(x1.p1) v(x1.srf)
end
.endc
.end

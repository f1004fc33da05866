* Servo blocks for the model. servo_gm1 with its output pins joined through VCS1, which carries its differential
* current; servo_gm2 with Vc set by VFC between pins whose common mode a second servo_gm1 holds, as in the channel,
* and its outputs into sources at the S-node level through the held feedback chopper. HP/HN read those currents.
* Each group has its own bias block; the model sets vo_cm (the outputs' level) and vs_lvl (the S nodes' level).
* Last, the GM2 group is taken to the Vc that cancels +50 mV and then -50 mV of electrode offset, which this deck
* solves at DC: the model sets i2_50, the current per side that cancels 50 mV (G0 x 50 mV / R_T, from the core
* deck), and a secant search on VFC's DC level (one operating point a step) finds the Vc at which Gm2 delivers
* +i2_50 or -i2_50 per side; the .noise of Gm2 then runs at that Vc.
.param vo_cm=1.17 vs_lvl=1.3 i2_50=5.5u
VDD vdd 0 {vdd}
VSEN sen 0 {vdd}

* BIAS
VBIAS vbias 0 {vdd}
IBIAS1 vbias ibias1 {ibias}
IBIAS2 vbias ibias2 {ibias}
XBIAS1 ibias1 ibn1 ibp1 iref1 ibbp1 ibbn1 ibg1a ibx1 ibck1 vdd 0 bias
XBIAS2 ibias2 ibn2 ibp2 iref2 ibbp2 ibbn2 ibg1b ibg2 ibck2 vdd 0 bias
* unused outputs held near the levels of the blocks they feed
VLN1 ibn1 0 0.7
VLP1 ibp1 0 {vdd-0.9}
VLR1 iref1 0 {vs_lvl}
VLA1 ibbp1 0 0.6
VLB1 ibbn1 0 0.6
VLX1 ibx1 0 0.6
VLC1 ibck1 0 0.6
VLN2 ibn2 0 0.7
VLP2 ibp2 0 {vdd-0.9}
VLR2 iref2 0 {vs_lvl}
VLA2 ibbp2 0 0.6
VLB2 ibbn2 0 0.6
VLC2 ibck2 0 0.6

* GM1
* VGD drives the inputs symmetrically about vo_cm through two equal, silent resistors (the gates draw no current)
VOC1 oc1 0 {vo_cm}
VGD g1p g1n dc 0 ac 1
RGP g1p oc1 1meg noisy=0
RGN g1n oc1 1meg noisy=0
XG1A g1p g1n cs1p cs1n sen ibg1a vdd 0 servo_gm1
VCS1 cs1p cs1n dc 0
CP1 cs1p 0 20p
CN1 cs1n 0 20p
H1 h1 0 VCS1 1

* GM2
VOC2 oc2 0 {vo_cm}
XG1B oc2 oc2 cs2p cs2n sen ibg1b vdd 0 servo_gm1
VFC cs2p cs2n dc 0 ac 1
CP2 cs2p 0 20p
CN2 cs2n 0 20p
XG2 cs2p cs2n iop ion sen ibg2 vdd 0 servo_gm2
XCHF iop ion sop son p1 p1b p2 p2b vdd 0 chopper
VP1 p1 0 {vdd}
VP1B p1b 0 0
VP2 p2 0 0
VP2B p2b 0 {vdd}
VSP sop 0 {vs_lvl}
VSN son 0 {vs_lvl}
HP hp 0 VSP 1
HN hn 0 VSN 1

* TARGET OF THE +-50 MV POINTS (a readout for the control section; it drives nothing)
VI2T i2t 0 {i2_50}

.control
set num_threads=1

* NOISE
noise v(h1) vgd dec 10 0.04 5k
setplot noise1
write model_servo_gm1_noise.raw inoise_spectrum onoise_spectrum
noise v(hp,hn) vfc dec 10 0.04 5k
setplot noise3
write model_servo_gm2_noise.raw onoise_spectrum

* SMALL SIGNAL
op
write model_servo_op.raw v(cs1p) v(cs1n) v(cs2p) v(cs2n) i(vcs1) i(vsp) i(vsn)
ac lin 1 10 10
write model_servo_ac.raw v(g1p) v(g1n) v(cs2p) v(cs2n) i(vcs1) i(vsp) i(vsn)

* LARGE SIGNAL
dc vgd -0.5 0.5 0.02
write model_servo_gm1_dc.raw v(g1p) v(g1n) i(vcs1)
dc vfc -0.6 0.6 0.02
write model_servo_gm2_dc.raw v(cs2p) v(cs2n) i(vsp) i(vsn)

* GM2 AT +-50 MV OF ELECTRODE OFFSET
* Secant search on VFC's DC level for Gm2's current per side, (i(VSP) - i(VSN)) / 2, equal to +i2_50 (+50 mV) and
* -i2_50 (-50 mV), from Vc = 0 and +-0.3 V, to 1e-5 of the target (the model checks 1e-3 on the written point);
* then the point and Gm2's .noise there, whose inoise gives Gm2's small-signal gain at that Vc.
op
let target = v(i2t)
set i2t = "$&target"
foreach side 1 -1
  set xa = 0
  let start = 0.3 * $side
  set xb = "$&start"
  alter vfc dc = $xa
  op
  let err = 0.5 * (i(vsp) - i(vsn)) - $side * $i2t
  set ea = "$&err"
  alter vfc dc = $xb
  op
  let err = 0.5 * (i(vsp) - i(vsn)) - $side * $i2t
  set eb = "$&err"
  repeat 40
    if abs($eb) > 1e-5 * $i2t
      let xc = $xb - $eb * ($xb - $xa) / ($eb - $ea)
      set xa = $xb
      set ea = $eb
      set xb = "$&xc"
      alter vfc dc = $xb
      op
      let err = 0.5 * (i(vsp) - i(vsn)) - $side * $i2t
      set eb = "$&err"
    end
  end
  if $side > 0
    write model_servo_op_p50.raw v(cs2p) v(cs2n) i(vsp) i(vsn)
    noise v(hp,hn) vfc dec 10 0.04 5k
    setplot previous
    write model_servo_gm2_noise_p50.raw onoise_spectrum inoise_spectrum
  else
    write model_servo_op_m50.raw v(cs2p) v(cs2n) i(vsp) i(vsn)
    noise v(hp,hn) vfc dec 10 0.04 5k
    setplot previous
    write model_servo_gm2_noise_m50.raw onoise_spectrum inoise_spectrum
  end
end
.endc

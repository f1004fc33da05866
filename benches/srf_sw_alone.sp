srf_sw_alone: droop of the held output over one SRF hold, worst of three output levels and both chopper steps
* Row sw_droop. srf_sw alone with the next stage's 10 pF on OUT, as in the channel. IN is a source at the output
* level plus swing (one side of a 0.15 V differential swing); the switch tracks it, SRF rises at 2 us and holds for
* 12.5 us, the longest hold, and IN steps to the level minus swing in the middle of the hold, where the demodulator
* swaps the sides. The output level is not solved here: the tap level runs ~1.0-1.3 V over the corners, so the deck
* takes 1.0, 1.15 and 1.3 V, each with both signs of the swing, and prints the worst.
* Figure: droop_uv = |V(OUT) at the end of the hold - V(OUT) 0.1 us after SRF has risen|, in uV.
.param level=1.15 swing=0.15 hold=12.5u
VDD vdd 0 {vdd}
VIN in 0 pwl(0 {level+swing} {2u+hold/2} {level+swing} {2u+hold/2+20n} {level-swing})
VSRF srf 0 pwl(0 0 2u 0 2.02u {vdd} {2.02u+hold} {vdd} {2.04u+hold} 0)
XSW in out srf vdd 0 srf_sw
CL out 0 10p
* reference at the tracked level, so that the measures read microvolts in full precision
VREF ref 0 {level+swing}
.options reltol=1e-6 vntol=1e-9 abstol=1e-15
.control
set num_threads=1
let worst = 0
foreach lv 1.0 1.15 1.3
  foreach sw 0.15 -0.15
    alterparam level = $lv
    alterparam swing = $sw
    reset
    tran 10n 14.6u 0 20n
    let held = v(out) - v(ref)
    meas tran held_start find held at=2.12u
    meas tran held_end find held at=14.5u
    let droop = abs(held_end - held_start)*1e6
    echo "level $lv V, swing $sw V: droop $&droop uV"
    if droop > worst
      let worst = droop
    end
  end
end
echo "droop_uv = $&worst"
.endc
.end

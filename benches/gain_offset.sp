gain_offset: the static channel's 40 Hz gain with +-50 mV of electrode offset against its gain at 0 mV
* Own row gain_offset_shift (design review R27). The static channel of inc/core_loads.sp (choppers held in phase 1,
* trim_tap at the typical code, buffers, SRF switches tracking, 10 pF outputs, bias block) with its servo enabled, as
* op_core: a DC holder on C_S (VFC behind 1e15 H, a short at DC and open over the .ac band) sets Vc, and the bench
* searches Vc for the value that nulls OUTP - OUTN at each electrode offset (inc/vc_search.sp, stopped at 10 uV), as
* the settled servo does. At that point a .ac run gives the gain from the electrodes' differential source to
* OUTP - OUTN at 40 Hz, where the servo's loop (0.5 Hz corner) takes under 0.01 % of it at every offset alike.
* Figures: gain_0, gain_p50, gain_m50 (V/V); shift_p50_pct and shift_m50_pct, 100 (gain(+-50 mV) / gain(0) - 1);
* shift_pct, the larger magnitude of the two; vc_* and null_residual_*_mv at each point. A point whose output is not
* nulled within 5 mV (0.5 mV at the input) gives no figures.
.param vos_e=0 vz=0 iz=0 pol=-1 vin_dm=1 vin_cm=0
.include "../trim/typical_code.spice"
.include "inc/core_loads.sp"
VSEN sen 0 {vdd}
XG1 outp outn csp csn sen ibg1 vdd 0 servo_gm1
CS csp csn 1u
RCS csp csn 1g
CPP csp 0 20p
CPN csn 0 20p
LFC csp csx 1e15
VFC csx csn dc 0
XG2 csp csn iop ion sen ibg2 vdd 0 servo_gm2
.control
set num_threads=1
set vc_qty = "v(outp)-v(outn)"
set vc_tol = 10e-6
set ok = 1
foreach k 0 1 -1
  let offset = 50e-3*$k
  alterparam vos_e = $&offset
  if $k = 0
    set tag = 0
  end
  if $k = 1
    set tag = p50
  end
  if $k = -1
    set tag = m50
  end
  reset
  set lo = -0.7
  set hi = 0.7
.include "inc/vc_search.sp"
  alter vfc dc = $mid
  op
  let vres = 1000*abs(v(outp)-v(outn))
  echo "null_residual_{$tag}_mv = $&vres"
  if vres > 5
    echo "gain_offset: output not nulled at $tag ($&vres mV)"
    set ok = 0
  end
  ac lin 1 40 40
  let g = abs(v(outp)-v(outn))
  echo "gain_{$tag} = $&g"
  set g_{$tag} = "$&g"
  destroy all
end
if $ok = 1
  let sp = 100*($g_p50/$g_0 - 1)
  let sm = 100*($g_m50/$g_0 - 1)
  echo "shift_p50_pct = $&sp"
  echo "shift_m50_pct = $&sm"
  let w = (abs(sp) + abs(sm) + abs(abs(sp) - abs(sm)))/2
  echo "shift_pct = $&w"
end
.endc
.end

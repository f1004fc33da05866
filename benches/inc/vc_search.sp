* Control lines for benches/loop_servo.sp, included inside its .control: the settled servo's V(C_S), where the holder
* VFC carries no current (servo_gm1 gives none once the servo has settled). Reads lo and hi (a bracket, V) and tag;
* leaves mid (V), the vector ires (|I(VFC)| there, A; 1 when the bracket holds no sign change) and evals.
* False position with the Illinois step (the end that stays twice in a row has its current halved), stopped at
* |I(VFC)| < 10 pA or after 20 solves: I(VFC) moves about 3 uA per V of Vc near the null, so 10 pA is ~3 uV of Vc,
* as fine as the 18 halvings (2 uV) that it replaces, in 5-8 operating points instead of 20.
alter vfc dc=$lo
op
let flo = i(vfc)
set fl = "$&flo"
alter vfc dc=$hi
op
let fhi = i(vfc)
set fh = "$&fhi"
set mid = "$lo"
set evals = 2
let ires = 1
let prod = ($fl)*($fh)
if prod gt 0
  echo "vc search at $tag: no sign change of I(VFC) in [$lo, $hi]"
else
  set side = 0
  set found = 0
  repeat 20
    if $found = 0
      let m = (($lo)*($fh) - ($hi)*($fl))/(($fh) - ($fl))
      set mid = "$&m"
      alter vfc dc=$mid
      op
      let fm = i(vfc)
      set fmv = "$&fm"
      let n = $evals + 1
      set evals = "$&n"
      if abs(fm) lt 10e-12
        set found = 1
      else
        let same = fm*($fh)
        if same gt 0
          set hi = "$mid"
          set fh = "$fmv"
          if $side = -1
            let half = ($fl)/2
            set fl = "$&half"
          end
          set side = -1
        else
          set lo = "$mid"
          set fl = "$fmv"
          if $side = 1
            let half = ($fh)/2
            set fh = "$&half"
          end
          set side = 1
        end
      end
    end
  end
  let ires = abs(fm)
  echo "vc_{$tag} = $mid"
  echo "ires_{$tag}_a = $&ires"
  echo "vc_search_solves_{$tag} = $evals"
end

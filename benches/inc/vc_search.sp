* Control lines for benches/loop_servo.sp, benches/servo_noise.sp and benches/op_core.sp, included inside their
* .control: the servo's V(C_S) (the holder VFC) at which a quantity crosses zero. Reads lo and hi (a bracket, V), tag,
* and optionally vc_qty (the quantity, default i(vfc): the settled servo, where servo_gm1 gives no current) and vc_tol
* (its stop, default 10 pA); leaves mid (V), the vector ires (|quantity| there; 1 when the bracket holds no sign
* change) and evals.
* False position with the Illinois step (the end that stays twice in a row has its current halved), stopped at
* |quantity| < vc_tol or after 20 solves: I(VFC) moves about 3 uA per V of Vc near the null, so 10 pA is ~3 uV of Vc,
* as fine as the 18 halvings (2 uV) that it replaces, in 5-8 operating points instead of 20.
if $?vc_qty = 0
  set vc_qty = "i(vfc)"
end
if $?vc_tol = 0
  set vc_tol = 10e-12
end
alter vfc dc=$lo
op
let flo = $vc_qty
set fl = "$&flo"
alter vfc dc=$hi
op
let fhi = $vc_qty
set fh = "$&fhi"
set mid = "$lo"
set evals = 2
let ires = 1
let prod = ($fl)*($fh)
if prod gt 0
  echo "vc search at $tag: no sign change of $vc_qty in [$lo, $hi]"
else
  set side = 0
  set found = 0
  repeat 20
    if $found = 0
      let m = (($lo)*($fh) - ($hi)*($fl))/(($fh) - ($fl))
      set mid = "$&m"
      alter vfc dc=$mid
      op
      let fm = $vc_qty
      set fmv = "$&fm"
      let n = $evals + 1
      set evals = "$&n"
      if abs(fm) lt $vc_tol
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
  echo "vc_search_res_{$tag} = $&ires"
  echo "vc_search_solves_{$tag} = $evals"
end

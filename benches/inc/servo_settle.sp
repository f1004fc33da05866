* Control lines, included inside a deck's .control after inc/cs_holder.sp is in its netlist. They read vc (first
* trial Vc), cm (pins' midpoint for the preset) and tag, and leave vc at the servo's settled Vc under chopping, cm at
* the pins' own midpoint there, ires at the current still charging C_S there (A) and runs.
* Each run holds Vc with VHOLD while the channel chops from reset, and takes the mean current that would charge C_S
* over the chopping period from 0.25 ms: VHOLD's current plus what C_S takes while it settles behind the switch
* (100 Ohm into 1 uF). The next trial is a secant step on that current while the output lies within servo_gm1's
* linear range (20 mV), else a step on the output, whose slope in Vc is near -1 but which saturates beyond ~0.3 V.
set found = 0
set runs = 0
alterparam hold_on = 1
repeat 8
  if $found = 0
    alterparam vc_hold = $vc
    alterparam cs_pre = $vc
    alterparam vcs_cm = $cm
    reset
    tran 0.5u 0.5m 0 2u
    let charge = i(vhold) + @cs[i]
    let vdiff = v(outp) - v(outn)
    let vmid = (v(csp) + v(csn))/2
    meas tran settle_i avg charge from=0.25m to=0.5m
    meas tran settle_o avg vdiff from=0.25m to=0.5m
    meas tran settle_m avg vmid from=0.25m to=0.5m
    let trial = $vc
    let icharge = settle_i
    let vout = settle_o
    let count = $runs + 1
    set runs = "$&count"
    set ires = "$&icharge"
    echo "settle $tag run $runs: Vc $vc V, $&icharge A into C_S, output $&vout V"

    if abs(icharge) lt 100e-12
      set found = 1
      set cm = "$&settle_m"
    else
* first step the size of the output, at least 1 mV
      if $runs = 1
        let step = vout
        if abs(vout) lt 1e-3
          let step = 1e-3*(2*(icharge gt 0) - 1)
        end
      else
        let step = -vout*(trial - $vc_last)/(vout - $vout_last)
        if abs(vout) lt 20e-3
          if abs($vout_last) lt 20e-3
            let slope = (icharge - $icharge_last)/(trial - $vc_last)
            if slope lt 0
              let step = -icharge/slope
            end
          end
        end
      end
      if abs(step) gt 0.25
        let step = 0.25*step/abs(step)
      end

* servo_gm1's CMFB holds the higher pin, so the midpoint moves by half the change of |Vc|
      let next = trial + step
      let mid = settle_m - (abs(next) - abs(trial))/2
      set vc_last = "$&trial"
      set icharge_last = "$&icharge"
      set vout_last = "$&vout"
      set vc = "$&next"
      set cm = "$&mid"
    end
    destroy all
  end
end
alterparam hold_on = 0

if $found = 0
  echo "settle $tag: Vc not found in 8 runs, $ires A still into C_S at $vc V"
  quit 1
end

chopper_in_alone: on-resistance of the input chopper's worst switch path at the input common mode
* Row chopper_in_ron. Two copies of the cell, one held in each phase (phases at VDD and 0): in phase 1 the paths
* A->YA and B->YB conduct, in phase 2 A->YB and B->YA. Every input sits 5 mV above vcm and every output 5 mV below,
* so each path carries 10 mV; the off switches see the same 10 mV and leak pA, which the currents below include.
* Figure: ron = 10 mV over the least of the four input currents, in Ohm.
.param dv=10m
VDD vdd 0 {vdd}
VHI hi 0 {vdd}
VLO lo 0 0
* phase 1: P1 and P2B high
VA1 a1 0 {vcm+dv/2}
VB1 b1 0 {vcm+dv/2}
VYA1 ya1 0 {vcm-dv/2}
VYB1 yb1 0 {vcm-dv/2}
X1 a1 b1 ya1 yb1 hi lo lo hi vdd 0 chopper_in
* phase 2: P2 and P1B high
VA2 a2 0 {vcm+dv/2}
VB2 b2 0 {vcm+dv/2}
VYA2 ya2 0 {vcm-dv/2}
VYB2 yb2 0 {vcm-dv/2}
X2 a2 b2 ya2 yb2 lo hi hi lo vdd 0 chopper_in
.control
set num_threads=1
op
let least = abs(i(va1))
foreach source vb1 va2 vb2
  if abs(i($source)) < least
    let least = abs(i($source))
  end
end
let ron = 10m/least
echo "ron = $&ron"
.endc
.end

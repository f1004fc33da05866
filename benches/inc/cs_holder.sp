* C_S holder for inc/servo_settle.sp: a source between the pins, switched in while hold_on = 1. It fixes Vc alone and
* leaves the pins' common mode to servo_gm1's CMFB, as in the running channel. The harness's preset sources would hold
* the common mode as well, and 40 mV off its own level moves the null by about 0.6 mV of Vc at tt.
* Include after inc/harness.sp, which defines sw_pre.
.param vc_hold=0 hold_on=0
VHOLD csp hold {vc_hold}
SHOLD hold csn hold_c 0 sw_pre
VHON hold_c 0 {hold_on}

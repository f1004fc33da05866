* Typical trim code read by the channel benches. Until the SAR search on transistors exists (make trim), this is
* the code picked by trim/pick_code.py from an .ac sweep of all 32 codes at typical (bench benches/trim_sweep.sp);
* see trim/sweep_tt.txt for the recorded sweep.
.param trim_code=16

* Typical trim code read by the channel benches. Written by trim/pick_code.py: the code whose .ac gain at
* 40 Hz (choppers held, typical corner) lies closest to 10, from the sweep recorded in trim/sweep_tt.txt.
* It stands until the successive-approximation search on the chopped channel (make trim) replaces it.
.param trim_code=16

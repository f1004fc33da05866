* Typical trim code read by the channel benches, written by trim/sar.py (make trim): the tester's
* successive-approximation search on the chopped channel at typical, recorded in trim/sar_tt.txt.
.param trim_code=16

tone_x10: a 1 mV, 40 Hz tone through an ideal gain of 10 (a test input with a known answer for model/measure.py)
* Written by the project for tests/test_measure.py; the ideal VCVS belongs to this test deck only.
V1 inp 0 sin(0.7 0.5m 40)
V2 inn 0 sin(0.7 -0.5m 40)
E1 outp 0 inp inn 5
E2 outn 0 inn inp 5
R1 outp 0 1k
R2 outn 0 1k
.control
tran 20u 55m
write tone_x10.raw v(inp) v(inn) v(outp) v(outn)
.endc
.end

* Servo absent (static core benches): servo_gm2's outputs cut (the feedback chopper's inputs see 1 GOhm), and the
* servo blocks' bias outputs loaded by a source at a diode's level.
RIOP iop 0 1g
RION ion 0 1g
VLG1 ibg1 0 0.6
VLG2 ibg2 0 0.6

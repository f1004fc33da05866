clkgen: timing of the clock generator, loaded by its real loads
* Own rows clkgen_*. clkgen alone: CLK8K 8 kHz from 1 kOhm with 20 ns edges, RST_N released at 10 us, IB = 0.25 uA;
* the phase lines drive the three choppers (input, demodulator, feedback: their signal ports at DC), SRF the two
* srf_sw, SEN two enable inputs' worth (10 fF). CHOP_EN stays high until 0.6 ms, is low until 0.8 ms, then high again;
* SERVO_EN high throughout. 2 ms with a 50 ns largest step, so that the widths and delays are the circuit's: at the
* channel benches' 2 us step the end of SRF is placed only to within ~1 us (their records run the same clkgen).
* Figures (benches/post.py clkgen): SRF width min/max, delay of SRF after CLK8K, lead of the first phase edge after
* SRF, non-overlap gaps min/max, and edge_errors: clock edges whose SRF pulse or phase toggle is missing or doubled,
* phase toggles while CHOP_EN is taken low, and overlaps.
VDD vdd 0 {vdd}
VBIAS vbias 0 {vdd}
IB vbias ib 0.25u
.param t_rst=10u
VCLK clks 0 pulse(0 {vdd} {t_rst+20u} 20n 20n {0.5/fclk-20n} {1/fclk})
RCLK clks clk8k 1k
VRST rsts 0 pwl(0 0 {t_rst} 0 {t_rst+20n} {vdd})
RRST rsts rst_n 1k
VCE chop_en 0 pwl(0 {vdd} 0.6m {vdd} 0.60002m 0 0.8m 0 0.80002m {vdd})
VSE servo_en 0 {vdd}
X1 clk8k rst_n chop_en servo_en ib p1 p1b p2 p2b srf srfb sen vdd 0 clkgen
VA a 0 {vcm}
VB b 0 {vcm+0.4}
XL1 a a ya yb p1 p1b p2 p2b vdd 0 chopper_in
XL2 b b yc yd p1 p1b p2 p2b vdd 0 chopper
XL3 b b ye yf p1 p1b p2 p2b vdd 0 chopper
XS1 b o1 srf vdd 0 srf_sw
XS2 b o2 srf vdd 0 srf_sw
CSEN sen 0 10f
.options klu
.save v(clk8k) v(p1) v(p2) v(p1b) v(p2b) v(srf) v(srfb) v(sen) v(chop_en) i(vdd)
.include "../ip/clkgen.sp"
.control
set num_threads=1
tran 0.05u 2m 0 0.05u
write clkgen.raw v(clk8k) v(p1) v(p2) v(p1b) v(p2b) v(srf) v(srfb) v(sen) v(chop_en) i(vdd)
.endc
.end

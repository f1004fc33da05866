clkgen: timing of the clock generator under the channel benches' transient settings, loaded by its real loads
* Own rows clkgen_*. clkgen alone: CLK8K 8 kHz from 1 kOhm with 20 ns edges, RST_N released at 10 us, IB = 0.25 uA;
* the phase lines drive the three choppers (input, demodulator, feedback: their signal ports at DC), SRF the two
* srf_sw, SEN two enable inputs' worth (10 fF). CHOP_EN stays high until 0.6 ms, is low until 0.8 ms, then high again;
* SERVO_EN high throughout. Same settings as the channel benches (KLU, 2 us largest step, breakpoint comb), 2 ms.
* Figures (benches/post.py clkgen): SRF width min/max, delay of SRF after CLK8K, lead of the first phase edge after
* SRF, non-overlap gaps min/max, and edge_errors: clock edges whose SRF pulse or phase toggle is missing or doubled,
* phase toggles while CHOP_EN is taken low, and overlaps.
VDD vdd 0 {vdd}
VBIAS vbias 0 {vdd}
IB vbias ib 0.25u
.param t_rst=10u
VCLK clks 0 pulse(0 {vdd} {t_rst+20u} 20n 20n {0.5/fclk-20n} {1/fclk})
RCLK clks clk8k 1k
* Breakpoint comb (a bench numerical aid, drives nothing): a breakpoint every 25 ns for 1 us after each CLK8K rising
* edge and every 100 ns from 11 to 17 us, so that the clkgen events after each edge (delayed chop edge, non-overlap,
* end of the SRF pulse) are taken in short steps; with the 2 us largest step alone, events inside one step were
* mis-timed or solved out of order (doc/failures.md).
.param tck={t_rst+20u}
VBRK brk 0 pwl(0 0 {tck+0n} 0 {tck+25n} 1 {tck+50n} 0 {tck+75n} 1 {tck+100n} 0 {tck+125n} 1 {tck+150n} 0 {tck+175n} 1 {tck+200n} 0 {tck+225n} 1 {tck+250n} 0 {tck+275n} 1 {tck+300n} 0 {tck+325n} 1 {tck+350n} 0 {tck+375n} 1 {tck+400n} 0 {tck+425n} 1 {tck+450n} 0 {tck+475n} 1 {tck+500n} 0 {tck+525n} 1 {tck+550n} 0 {tck+575n} 1 {tck+600n} 0 {tck+625n} 1 {tck+650n} 0 {tck+675n} 1 {tck+700n} 0 {tck+725n} 1 {tck+750n} 0 {tck+775n} 1 {tck+800n} 0 {tck+825n} 1 {tck+850n} 0 {tck+875n} 1 {tck+900n} 0 {tck+925n} 1 {tck+950n} 0 {tck+975n} 1 {tck+1000n} 0 {tck+11000n} 1 {tck+11100n} 0 {tck+11200n} 1 {tck+11300n} 0 {tck+11400n} 1 {tck+11500n} 0 {tck+11600n} 1 {tck+11700n} 0 {tck+11800n} 1 {tck+11900n} 0 {tck+12000n} 1 {tck+12100n} 0 {tck+12200n} 1 {tck+12300n} 0 {tck+12400n} 1 {tck+12500n} 0 {tck+12600n} 1 {tck+12700n} 0 {tck+12800n} 1 {tck+12900n} 0 {tck+13000n} 1 {tck+13100n} 0 {tck+13200n} 1 {tck+13300n} 0 {tck+13400n} 1 {tck+13500n} 0 {tck+13600n} 1 {tck+13700n} 0 {tck+13800n} 1 {tck+13900n} 0 {tck+14000n} 1 {tck+14100n} 0 {tck+14200n} 1 {tck+14300n} 0 {tck+14400n} 1 {tck+14500n} 0 {tck+14600n} 1 {tck+14700n} 0 {tck+14800n} 1 {tck+14900n} 0 {tck+15000n} 1 {tck+15100n} 0 {tck+15200n} 1 {tck+15300n} 0 {tck+15400n} 1 {tck+15500n} 0 {tck+15600n} 1 {tck+15700n} 0 {tck+15800n} 1 {tck+15900n} 0 {tck+16000n} 1 {tck+16100n} 0 {tck+16200n} 1 {tck+16300n} 0 {tck+16400n} 1 {tck+16500n} 0 {tck+16600n} 1 {tck+16700n} 0 {tck+16800n} 1 {tck+16900n} 0 {tck+17000n} 1 {tck+125u} 0) r={tck}
RBRK brk 0 1k
VRST rsts 0 pwl(0 0 {t_rst} 0 {t_rst+20n} {vdd})
RRST rsts rst_n 1k
VCE chop_en 0 pwl(0 {vdd} 0.6m {vdd} 0.60002m 0 0.8m 0 0.80002m {vdd})
VSE servo_en 0 {vdd}
X1 clk8k rst_n chop_en servo_en ib p1 p1b p2 p2b srf srfb sen vdd 0 clkgen
VA a 0 {vcm}
VB b 0 {vcm+0.4}
XL1 a a ya yb p1 p1b p2 p2b vdd 0 chopper wn=2 wp=4
XL2 b b yc yd p1 p1b p2 p2b vdd 0 chopper wn=1 wp=2
XL3 b b ye yf p1 p1b p2 p2b vdd 0 chopper wn=1 wp=2
XS1 b o1 srf vdd 0 srf_sw
XS2 b o2 srf vdd 0 srf_sw
CSEN sen 0 10f
.options klu
.save v(clk8k) v(p1) v(p2) v(p1b) v(p2b) v(srf) v(srfb) v(sen) v(chop_en) i(vdd)
.include "../ip/clkgen.sp"
.control
set num_threads=1
tran 0.5u 2m 0 2u
write clkgen.raw v(clk8k) v(p1) v(p2) v(p1b) v(p2b) v(srf) v(srfb) v(sen) v(chop_en) i(vdd)
.endc
.end

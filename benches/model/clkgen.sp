* clkgen for the model's hold window and phase duty: CLK8K at {fclk} from 1 kOhm with 20 ns edges, RST_N released
* at 10 us, IB from the bias block; the phases drive the three choppers and SRF the two srf_sw, as in
* benches/clkgen.sp. Six clock periods with a 10 ns largest step (a 50 ns step moved single edges by up
* to 20 ns), of which the first is left out by the model.
VDD vdd 0 {vdd}
VBIAS vbias 0 {vdd}
IBIAS vbias ibias {ibias}
XBIAS ibias ibn ibp iref ibbp ibbn ibg1 ibg2 ib vdd 0 bias
VLN ibn 0 0.7
VLP ibp 0 {vdd-0.9}
VLR iref 0 1.2
VLA ibbp 0 0.6
VLB ibbn 0 0.6
VLG1 ibg1 0 0.6
VLG2 ibg2 0 0.6
.param t_rst=10u
VCLK clks 0 pulse(0 {vdd} {t_rst+20u} 20n 20n {0.5/fclk-20n} {1/fclk})
RCLK clks clk8k 1k
VRST rsts 0 pwl(0 0 {t_rst} 0 {t_rst+20n} {vdd})
RRST rsts rst_n 1k
VCE chop_en 0 {vdd}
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
.save v(clk8k) v(p1) v(p2) v(srf)
.control
set num_threads=1
tran 0.01u 0.8m 0 0.01u
write model_clkgen.raw v(clk8k) v(p1) v(p2) v(srf)
.endc

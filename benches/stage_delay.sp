* ==========================================================================
* stage_delay.sp   shift stage delay for each delay code
* ==========================================================================

.param vdd=1.2

* ----------------------------------------
* supply and code levels
* ----------------------------------------
Vin  vin  0  {vdd}
Rhi  vin  hi   10k
Rlo  lo   0    10k

* ----------------------------------------
* register controls
* ----------------------------------------
* clear, fill forward for 35 ns, then drain backward
Vclr clrsrc 0  pwl(0 {vdd} 4n {vdd} 4.2n 0)
Ven  ensrc  0  pwl(0 0 6n 0 6.2n {vdd} 41n {vdd} 41.2n 0 45n 0 45.2n {vdd})
Vdir dirsrc 0  pwl(0 {vdd} 43n {vdd} 43.2n 0)
Rclr clrsrc clr 1k
Ren  ensrc  en  1k
Rdir dirsrc dir 1k

* ----------------------------------------
* four-stage chains, one per code
* ----------------------------------------
.subckt chain vin dir en clr d1 d0 g0 g1 g2 g3
* own bias per chain, as the window drives vbn
Ibn vin vbn 2u
XMbn vbn vbn 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1
Cbn vbn 0 600f
X0  vin 0 vin q1 en dir clr d1 d0 vbn q0 g0 shift_stage
X1  vin 0 q0  q2 en dir clr d1 d0 vbn q1 g1 shift_stage
X2  vin 0 q1  q3 en dir clr d1 d0 vbn q2 g2 shift_stage
X3  vin 0 q2  0  en dir clr d1 d0 vbn q3 g3 shift_stage
Cg0 g0 0 40f
Cg1 g1 0 40f
Cg2 g2 0 40f
Cg3 g3 0 40f
.ends chain

Xcode00 vin dir en clr lo lo a0 a1 a2 a3 chain
Xcode01 vin dir en clr lo hi b0 b1 b2 b3 chain
Xcode10 vin dir en clr hi lo c0 c1 c2 c3 chain
Xcode11 vin dir en clr hi hi d0 d1 d2 d3 chain

.control
save v(vin) a1 a2 b1 b2 c1 c2 d1 d2
tran 50p 75n 0 100p
let half = v(vin)/2

* fill: successive falls of g; drain: successive rises
meas tran a_f1 when v(a1)=half fall=1
meas tran a_f2 when v(a2)=half fall=1
meas tran a_r1 when v(a1)=half rise=1
meas tran a_r2 when v(a2)=half rise=1
meas tran b_f1 when v(b1)=half fall=1
meas tran b_f2 when v(b2)=half fall=1
meas tran b_r1 when v(b1)=half rise=1
meas tran b_r2 when v(b2)=half rise=1
meas tran c_f1 when v(c1)=half fall=1
meas tran c_f2 when v(c2)=half fall=1
meas tran c_r1 when v(c1)=half rise=1
meas tran c_r2 when v(c2)=half rise=1
meas tran d_f1 when v(d1)=half fall=1
meas tran d_f2 when v(d2)=half fall=1
meas tran d_r1 when v(d1)=half rise=1
meas tran d_r2 when v(d2)=half rise=1

let fill00  = (a_f2 - a_f1)*1e9
let fill01  = (b_f2 - b_f1)*1e9
let fill10  = (c_f2 - c_f1)*1e9
let fill11  = (d_f2 - d_f1)*1e9
let drain00 = (a_r1 - a_r2)*1e9
let drain01 = (b_r1 - b_r2)*1e9
let drain10 = (c_r1 - c_r2)*1e9
let drain11 = (d_r1 - d_r2)*1e9

* pre-driver edges, 90 to 10 percent
let v90 = v(vin)[0]*0.9
let v10 = v(vin)[0]*0.1
meas tran g_fall trig v(c1) val=$&v90 fall=1 targ v(c1) val=$&v10 fall=1
meas tran g_rise trig v(c1) val=$&v10 rise=1 targ v(c1) val=$&v90 rise=1
let g_fall_ns = g_fall*1e9
let g_rise_ns = g_rise*1e9

echo "stage_delay_code00_ns = $&fill00"
echo "stage_delay_code01_ns = $&fill01"
echo "stage_delay_code10_ns = $&fill10"
echo "stage_delay_code11_ns = $&fill11"
echo "stage_delay_drain_code00_ns = $&drain00"
echo "stage_delay_drain_code01_ns = $&drain01"
echo "stage_delay_drain_code10_ns = $&drain10"
echo "stage_delay_drain_code11_ns = $&drain11"
echo "g_fall_ns = $&g_fall_ns"
echo "g_rise_ns = $&g_rise_ns"
.endc

.end

linetag pin capacitance bench
* ------------------------------------------------------------------------------
* pin_cap.sp    Input capacitance of CLK, EN, WE, A0 and D0
* ------------------------------------------------------------------------------

* Macro
.include $ROOT/spice/linetag.spice
xdut clk en we a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ vdd 0 linetag

* Supply
vdd_macro vdd 0 pwl(0 0 10n {vdd})

* Pins
* Each pin is swung alone by an ideal 100 ps ramp, and its capacitance is the
* charge that its source delivers over the swing. CLK stays low until its own
* turn, so the latches are transparent, and EN is low when CLK swings, so that
* no access starts.
ven  en  0 pwl(0 0 14.95n 0 15.05n {vdd} 16.95n {vdd} 17.05n 0)
vwe  we  0 pwl(0 0 18.95n 0 19.05n {vdd} 20.95n {vdd} 21.05n 0)
va0  a0  0 pwl(0 0 22.95n 0 23.05n {vdd} 24.95n {vdd} 25.05n 0)
vd0  d0  0 pwl(0 0 26.95n 0 27.05n {vdd} 28.95n {vdd} 29.05n 0)
vclk clk 0 pwl(0 0 30.95n 0 31.05n {vdd} 32.95n {vdd} 33.05n 0)

* Other inputs held low
va1   a1   0 0
va2   a2   0 0
va3   a3   0 0
vd1   d1   0 0
vd2   d2   0 0
vd3   d3   0 0
vd4   d4   0 0
vd5   d5   0 0
vd6   d6   0 0
vd7   d7   0 0
vd8   d8   0 0
vd9   d9   0 0
vd10  d10  0 0
vd11  d11  0 0
vd12  d12  0 0
vd13  d13  0 0
vd14  d14  0 0
vd15  d15  0 0

* Output wire estimate
cwire_q0   q0   0 10f
cwire_q1   q1   0 10f
cwire_q2   q2   0 10f
cwire_q3   q3   0 10f
cwire_q4   q4   0 10f
cwire_q5   q5   0 10f
cwire_q6   q6   0 10f
cwire_q7   q7   0 10f
cwire_q8   q8   0 10f
cwire_q9   q9   0 10f
cwire_q10  q10  0 10f
cwire_q11  q11  0 10f
cwire_q12  q12  0 10f
cwire_q13  q13  0 10f
cwire_q14  q14  0 10f
cwire_q15  q15  0 10f

* Saved vectors
.save v(vdd) i(ven) i(vwe) i(va0) i(vd0) i(vclk)

* Transient
.option klu
.tran 10p 35n 0 10p

.control
set num_threads=1
run

* Charge over swing
* Each window runs from 0.1 ns before its edge to 1.4 ns after it, so that
* the nodes that the pin moves have settled.
let supply = v(vdd)[length(v(vdd)) - 1]
meas tran en_rise_charge integ i(ven) from=14.9n to=16.4n
meas tran en_fall_charge integ i(ven) from=16.9n to=18.4n
meas tran we_rise_charge integ i(vwe) from=18.9n to=20.4n
meas tran we_fall_charge integ i(vwe) from=20.9n to=22.4n
meas tran a0_rise_charge integ i(va0) from=22.9n to=24.4n
meas tran a0_fall_charge integ i(va0) from=24.9n to=26.4n
meas tran d0_rise_charge integ i(vd0) from=26.9n to=28.4n
meas tran d0_fall_charge integ i(vd0) from=28.9n to=30.4n
meas tran clk_rise_charge integ i(vclk) from=30.9n to=32.4n
meas tran clk_fall_charge integ i(vclk) from=32.9n to=34.4n

* Capacitance in fF
let en_rise_ff = -1e15 * en_rise_charge / supply
let en_fall_ff = 1e15 * en_fall_charge / supply
echo "en_rise_ff = $&en_rise_ff"
echo "en_fall_ff = $&en_fall_ff"
let we_rise_ff = -1e15 * we_rise_charge / supply
let we_fall_ff = 1e15 * we_fall_charge / supply
echo "we_rise_ff = $&we_rise_ff"
echo "we_fall_ff = $&we_fall_ff"
let a0_rise_ff = -1e15 * a0_rise_charge / supply
let a0_fall_ff = 1e15 * a0_fall_charge / supply
echo "a0_rise_ff = $&a0_rise_ff"
echo "a0_fall_ff = $&a0_fall_ff"
let d0_rise_ff = -1e15 * d0_rise_charge / supply
let d0_fall_ff = 1e15 * d0_fall_charge / supply
echo "d0_rise_ff = $&d0_rise_ff"
echo "d0_fall_ff = $&d0_fall_ff"
let clk_rise_ff = -1e15 * clk_rise_charge / supply
let clk_fall_ff = 1e15 * clk_fall_charge / supply
echo "clk_rise_ff = $&clk_rise_ff"
echo "clk_fall_ff = $&clk_fall_ff"
.endc

.end

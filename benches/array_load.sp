* array_load: input charge of the shared lines of linetag_array
* ------------------------------------------------------------------------------
* array_load.sp    Charge that each shared line of the array takes
* ------------------------------------------------------------------------------
.include $ROOT/spice/linetag_array.spice
.param vdd=1.8

* ------------------------------------------------------------------------------
* Supply and lines
* ------------------------------------------------------------------------------
* One line moves at a time, with every other line at its standby level (BDT
* high, the rest low). Each charge over one edge, divided by the supply, is
* the lumped load that the decoder bench puts on that line.
vsupply vdd 0 {vdd}
vwl  wl0 0 pwl(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0)
vbdt bdt 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 7n 0 7.1n {vdd})
vwce wce 0 pwl(0 0 9n 0 9.1n {vdd} 11n {vdd} 11.1n 0)
vsae sae 0 pwl(0 0 13n 0 13.1n {vdd} 15n {vdd} 15.1n 0)

* ------------------------------------------------------------------------------
* Array under test
* ------------------------------------------------------------------------------
xdut wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 bdt wce sae
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd 0 linetag_array

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.control
set num_threads=1
option klu
tran 5p 17n
meas tran charge_wordline integ i(vwl)  from=1n  to=2.5n
meas tran charge_bdt      integ i(vbdt) from=5n  to=6.5n
meas tran charge_wce      integ i(vwce) from=9n  to=10.5n
meas tran charge_sae      integ i(vsae) from=13n to=14.5n
let supply      = v(vdd)[0]
let wordline_ff = -charge_wordline / supply * 1e15
let bdt_ff      =  charge_bdt / supply * 1e15
let wce_ff      = -charge_wce / supply * 1e15
let sae_ff      = -charge_sae / supply * 1e15
echo "wordline_ff = $&wordline_ff"
echo "bdt_ff = $&bdt_ff"
echo "wce_ff = $&wce_ff"
echo "sae_ff = $&sae_ff"
.endc
.end

linetag clock-to-Q bench
* ------------------------------------------------------------------------------
* clock_q.sp    Least and greatest CLK-to-Q against the Q load
* ------------------------------------------------------------------------------

* Macro
.include $ROOT/spice/linetag.spice
xdut clk en we a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ vdd 0 linetag

* Supplies
vdd_macro vdd  0 pwl(0 0 {ramp_time} {vdd})
vdd_bench vddb 0 pwl(0 0 {ramp_time} {vdd})

* Stimulus
.include $ROOT/benches/clock_q_stimulus.spice

* Input drivers
xdrive_clk   clk_src 0 0 vddb vddb clk sky130_fd_sc_hd__clkbuf_4
xdrive_en    en_src  0 0 vddb vddb en  sky130_fd_sc_hd__buf_2
xdrive_we    we_src  0 0 vddb vddb we  sky130_fd_sc_hd__buf_2
xdrive_a0    a0_src  0 0 vddb vddb a0  sky130_fd_sc_hd__buf_2
xdrive_a1    a1_src  0 0 vddb vddb a1  sky130_fd_sc_hd__buf_2
xdrive_a2    a2_src  0 0 vddb vddb a2  sky130_fd_sc_hd__buf_2
xdrive_a3    a3_src  0 0 vddb vddb a3  sky130_fd_sc_hd__buf_2
xdrive_d0    d0_src  0 0 vddb vddb d0  sky130_fd_sc_hd__buf_2
xdrive_d1    d1_src  0 0 vddb vddb d1  sky130_fd_sc_hd__buf_2
xdrive_d2    d2_src  0 0 vddb vddb d2  sky130_fd_sc_hd__buf_2
xdrive_d3    d3_src  0 0 vddb vddb d3  sky130_fd_sc_hd__buf_2
xdrive_d4    d4_src  0 0 vddb vddb d4  sky130_fd_sc_hd__buf_2
xdrive_d5    d5_src  0 0 vddb vddb d5  sky130_fd_sc_hd__buf_2
xdrive_d6    d6_src  0 0 vddb vddb d6  sky130_fd_sc_hd__buf_2
xdrive_d7    d7_src  0 0 vddb vddb d7  sky130_fd_sc_hd__buf_2
xdrive_d8    d8_src  0 0 vddb vddb d8  sky130_fd_sc_hd__buf_2
xdrive_d9    d9_src  0 0 vddb vddb d9  sky130_fd_sc_hd__buf_2
xdrive_d10   d10_src 0 0 vddb vddb d10 sky130_fd_sc_hd__buf_2
xdrive_d11   d11_src 0 0 vddb vddb d11 sky130_fd_sc_hd__buf_2
xdrive_d12   d12_src 0 0 vddb vddb d12 sky130_fd_sc_hd__buf_2
xdrive_d13   d13_src 0 0 vddb vddb d13 sky130_fd_sc_hd__buf_2
xdrive_d14   d14_src 0 0 vddb vddb d14 sky130_fd_sc_hd__buf_2
xdrive_d15   d15_src 0 0 vddb vddb d15 sky130_fd_sc_hd__buf_2

* Output loads
* Each flip-flop clock is tied low, so only its D pin loads Q. The run alters
* the wire capacitance.
xload_q0   0 q0  0 0 vddb vddb load_q0  sky130_fd_sc_hd__dfxtp_1
xload_q1   0 q1  0 0 vddb vddb load_q1  sky130_fd_sc_hd__dfxtp_1
xload_q2   0 q2  0 0 vddb vddb load_q2  sky130_fd_sc_hd__dfxtp_1
xload_q3   0 q3  0 0 vddb vddb load_q3  sky130_fd_sc_hd__dfxtp_1
xload_q4   0 q4  0 0 vddb vddb load_q4  sky130_fd_sc_hd__dfxtp_1
xload_q5   0 q5  0 0 vddb vddb load_q5  sky130_fd_sc_hd__dfxtp_1
xload_q6   0 q6  0 0 vddb vddb load_q6  sky130_fd_sc_hd__dfxtp_1
xload_q7   0 q7  0 0 vddb vddb load_q7  sky130_fd_sc_hd__dfxtp_1
xload_q8   0 q8  0 0 vddb vddb load_q8  sky130_fd_sc_hd__dfxtp_1
xload_q9   0 q9  0 0 vddb vddb load_q9  sky130_fd_sc_hd__dfxtp_1
xload_q10  0 q10 0 0 vddb vddb load_q10 sky130_fd_sc_hd__dfxtp_1
xload_q11  0 q11 0 0 vddb vddb load_q11 sky130_fd_sc_hd__dfxtp_1
xload_q12  0 q12 0 0 vddb vddb load_q12 sky130_fd_sc_hd__dfxtp_1
xload_q13  0 q13 0 0 vddb vddb load_q13 sky130_fd_sc_hd__dfxtp_1
xload_q14  0 q14 0 0 vddb vddb load_q14 sky130_fd_sc_hd__dfxtp_1
xload_q15  0 q15 0 0 vddb vddb load_q15 sky130_fd_sc_hd__dfxtp_1
cwire_q0   q0  0 10f
cwire_q1   q1  0 10f
cwire_q2   q2  0 10f
cwire_q3   q3  0 10f
cwire_q4   q4  0 10f
cwire_q5   q5  0 10f
cwire_q6   q6  0 10f
cwire_q7   q7  0 10f
cwire_q8   q8  0 10f
cwire_q9   q9  0 10f
cwire_q10  q10 0 10f
cwire_q11  q11 0 10f
cwire_q12  q12 0 10f
cwire_q13  q13 0 10f
cwire_q14  q14 0 10f
cwire_q15  q15 0 10f

* Saved vectors
.save v(vdd) v(clk) v(clk_src) v(a0) v(a0_src)
.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
.save v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)

* Solver
.option klu

.control
set num_threads=1

* Loads
* One transient per load, each written to a raw file of its own.
set index = 0
foreach load 5f 10f 20f 50f
  set column = 0
  repeat 16
    alter cwire_q$column = $load
    let next = $column + 1
    set column = "$&next"
  end
  tran 50p 60n 0 50p
  write clock_q{$index}.raw
  let next = $index + 1
  set index = "$&next"
end
.endc

.end

linetag timing bench
* ------------------------------------------------------------------------------
* timing.sp    Setup, hold and clock phase searches on the extracted core
* ------------------------------------------------------------------------------
* One run bisects one search, chosen by its number. Setup and hold move the
* window edges of one pin group (EN, WE, A0 to A3, or D0 to D15), and the clock
* searches move the CLK fall or every edge after a low phase.
.param search = 3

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
.include $ROOT/benches/timing_stimulus.spice
vsearch search 0 {search}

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
* Each flip-flop clock is tied low, so only its D pin loads Q.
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
.save v(vdd) v(clk) v(clk_src) v(en) v(en_src) v(we) v(we_src) v(a0) v(a0_src) v(d0) v(d0_src)
.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
.save v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.save v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7)
.save v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15)

* Solver
* The march's solver and step, so that the searches see the core as it does.
.option klu

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Search table
* ------------------------------------------------------------------------------
* Value, bracket and shift in ns. A larger value always passes.
let number = @vsearch[dc]
set number = "$&number"
set halvings = 6
set low = -0.28
set high = 1.0
if $number eq 1
  set shift = open_en
  set pin = en
  set source = en_src
  set base = 1.0
end
if $number eq 2
  set shift = open_we
  set pin = we
  set source = we_src
  set base = 1.0
end
if $number eq 3
  set shift = open_a
  set pin = a0
  set source = a0_src
  set base = 1.0
end
if $number eq 4
  set shift = open_d
  set pin = d0
  set source = d0_src
  set base = 1.0
end
if $number eq 5
  set shift = close_en
  set pin = en
  set source = en_src
  set base = 0.6
end
if $number eq 6
  set shift = close_we
  set pin = we
  set source = we_src
  set base = 0.6
end
if $number eq 7
  set shift = close_a
  set pin = a0
  set source = a0_src
  set base = 0.6
end
if $number eq 8
  set shift = close_d
  set pin = d0
  set source = d0_src
  set base = 0.6
end
if $number eq 9
  set shift = high_time
  set pin = clk
  set source = clk_src
  set base = 4.0
  set low = 2.72
  set high = 4.0
end
if $number eq 10
  set shift = low_time
  set pin = clk
  set source = clk_src
  set base = 4.0
  set halvings = 7
  set low = 0.2
  set high = 2.76
end
let steps = $halvings + 2
set steps = "$&steps"
echo "timing search $number shift $shift bracket $low $high halvings $halvings"

* ------------------------------------------------------------------------------
* Bisection
* ------------------------------------------------------------------------------
* Scalars are kept in shell variables, since every tran opens a new plot.
set step = 0
set high_shift = 0
set low_shift = 0
repeat $steps
  if $step eq 0
    set value = "$high"
  end
  if $step eq 1
    set value = "$low"
  end
  if $step gt 1
    let middle = ($low + $high) / 2
    set value = "$&middle"
  end
  let moved = ($value) - ($base)
  alter v$shift = $&moved
  if $number eq 9
    set high_shift = "$&moved"
  end
  if $number eq 10
    set low_shift = "$&moved"
  end
  tran 50p 60n 0 50p

  let supply = v(vdd)[length(v(vdd)) - 1]
  let half = supply / 2
  let low_level = 0.1 * supply

  * Driver delays
  * The clock fall at the pin sets the margin window, and the post script takes
  * every delay to refer the searched value to the pins.
  if $step eq 0
    meas tran clk_rise_src when v(clk_src)=$&half rise=1
    meas tran clk_rise_pin when v(clk)=$&half rise=1
    meas tran clk_fall_src when v(clk_src)=$&half fall=1
    meas tran clk_fall_pin when v(clk)=$&half fall=1
    meas tran input_rise_src when v($source)=$&half rise=1 td=12n
    meas tran input_rise_pin when v($pin)=$&half rise=1 td=12n
    meas tran input_fall_src when v($source)=$&half fall=1 td=12n
    meas tran input_fall_pin when v($pin)=$&half fall=1 td=12n
    let fall_delay = clk_fall_pin - clk_fall_src
    set fall_delay = "$&fall_delay"
  end

  * Expected rows and reads
  * Row 16 is no row, and a read of 2 no read, because compose takes "0 -1" as
  * one difference. A read of 1 gives 5555 (even bits high), of 0 AAAA.
  compose rows values 0 1 0 16 1
  compose reads values 2 2 1 2 0
  let errors = 0
  let period = (8 + ($low_shift)) * 1n

  set cycle = 0
  repeat 5
    let edge = 20n + $cycle * period
    let inside = (time ge edge) * (time lt (edge + period))
    let fall = edge + (4 + ($high_shift)) * 1n + ($fall_delay)
    let closing = (time ge (fall - 0.5n)) * (time le fall)

    * Wordlines
    * Only the addressed row may fire, and every row must be low for the
    * 0.5 ns before CLK falls at the pin.
    set row = 0
    repeat 16
      let fired = vecmax(v(xdut.wl$row) * inside) gt half
      let wanted = rows[$cycle] eq $row
      if fired ne wanted
        let errors = errors + 1
      end
      if vecmax(v(xdut.wl$row) * closing) gt low_level
        let errors = errors + 1
      end
      let next = $row + 1
      set row = "$&next"
    end

    * Read data
    * Q must hold the word over the last 0.2 ns to 0.5 ns before the next edge.
    if reads[$cycle] lt 1.5
      let sample = edge + period - 0.5n
      let window = (time ge (sample - 0.2n)) * (time le sample)
      let even = reads[$cycle]
      set column = 0
      repeat 16
        let odd = $column - 2 * floor($column / 2)
        let bit = even + odd * (1 - 2 * even)
        let lowest = vecmin(v(q$column) + (1 - window) * 10)
        let highest = vecmax(v(q$column) * window)
        if bit gt 0.5
          if lowest lt half
            let errors = errors + 1
          end
        else
          if highest gt half
            let errors = errors + 1
          end
        end
        let next = $column + 1
        set column = "$&next"
      end
    end

    let next = $cycle + 1
    set cycle = "$&next"
  end

  echo "timing step $step value $value errors $&errors"
  write timing_step{$step}.raw v(vdd) v(clk) v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7) v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)

  * Ends of the bracket
  * A top that fails or a bottom that passes leaves nothing to bisect, so the
  * search stops and its post script fails the run.
  if $step eq 0
    if errors gt 0
      break
    end
  end
  if $step eq 1
    if errors eq 0
      break
    end
  end

  if $step gt 1
    if errors eq 0
      set high = "$value"
    else
      set low = "$value"
    end
  end
  let next = $step + 1
  set step = "$&next"
end
.endc

.end

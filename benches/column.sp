* column: linetag_column write and read at one corner
* ------------------------------------------------------------------------------
* column.sp    Column writes and reads through kit buffers
* ------------------------------------------------------------------------------
.include $ROOT/spice/linetag_column.spice
.param vdd=1.8

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------
vsupply vdd 0 {vdd}

* ------------------------------------------------------------------------------
* Column under test
* ------------------------------------------------------------------------------
xdut wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bdt wce sae din q vdd 0 linetag_column

* Output load
* The flip-flop clock is held low, so D is a plain gate load.
xcapture 0 q 0 0 vdd vdd capture_q sky130_fd_sc_hd__dfxtp_1

* Output wire estimate
cq q 0 10f

* ------------------------------------------------------------------------------
* Input buffers
* ------------------------------------------------------------------------------
xbuffer_bdt bdt_pin 0 0 vdd vdd bdt sky130_fd_sc_hd__buf_2
xbuffer_wce wce_pin 0 0 vdd vdd wce sky130_fd_sc_hd__buf_2
xbuffer_sae sae_pin 0 0 vdd vdd sae sky130_fd_sc_hd__buf_2
xbuffer_din din_pin 0 0 vdd vdd din sky130_fd_sc_hd__buf_2
xbuffer_wl0 idle_pin 0 0 vdd vdd wl0 sky130_fd_sc_hd__buf_2
xbuffer_wl1 idle_pin 0 0 vdd vdd wl1 sky130_fd_sc_hd__buf_2
xbuffer_wl2 idle_pin 0 0 vdd vdd wl2 sky130_fd_sc_hd__buf_2
xbuffer_wl3 idle_pin 0 0 vdd vdd wl3 sky130_fd_sc_hd__buf_2
xbuffer_wl4 idle_pin 0 0 vdd vdd wl4 sky130_fd_sc_hd__buf_2
xbuffer_wl5 wl5_pin 0 0 vdd vdd wl5 sky130_fd_sc_hd__buf_2
xbuffer_wl6 wl6_pin 0 0 vdd vdd wl6 sky130_fd_sc_hd__buf_2
xbuffer_wl7 idle_pin 0 0 vdd vdd wl7 sky130_fd_sc_hd__buf_2
xbuffer_wl8 idle_pin 0 0 vdd vdd wl8 sky130_fd_sc_hd__buf_2
xbuffer_wl9 idle_pin 0 0 vdd vdd wl9 sky130_fd_sc_hd__buf_2
xbuffer_wl10 idle_pin 0 0 vdd vdd wl10 sky130_fd_sc_hd__buf_2
xbuffer_wl11 idle_pin 0 0 vdd vdd wl11 sky130_fd_sc_hd__buf_2
xbuffer_wl12 idle_pin 0 0 vdd vdd wl12 sky130_fd_sc_hd__buf_2
xbuffer_wl13 idle_pin 0 0 vdd vdd wl13 sky130_fd_sc_hd__buf_2
xbuffer_wl14 idle_pin 0 0 vdd vdd wl14 sky130_fd_sc_hd__buf_2
xbuffer_wl15 idle_pin 0 0 vdd vdd wl15 sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* Cycles of 8 ns, edge of CLK at 8k ns, edges 0.1 ns early for the buffers.
* cycle   1     2     3     4     5     6     7     8     9     10    11
* access  W5=1  W6=0  R5=1  R6=0  W5=0  W6=1  R6=1  W6=0  W5=1  R6=0  R5=1
* WCE and DIN move while CLK is low, as the input latches pass the inverted pin
* values, so WCE also falls after every read and rises again before the next.
vidle  idle_pin 0 0
vwl5   wl5_pin 0 pwl(
+ 0n 0  8.45n 0  8.55n {vdd}  9.25n {vdd}  9.35n 0  24.45n 0
+ 24.55n {vdd}  25.25n {vdd}  25.35n 0  40.45n 0  40.55n {vdd}  41.25n {vdd}
+ 41.35n 0  72.45n 0  72.55n {vdd}  73.25n {vdd}  73.35n 0  88.45n 0
+ 88.55n {vdd}  89.25n {vdd}  89.35n 0)
vwl6   wl6_pin 0 pwl(
+ 0n 0  16.45n 0  16.55n {vdd}  17.25n {vdd}  17.35n 0  32.45n 0
+ 32.55n {vdd}  33.25n {vdd}  33.35n 0  48.45n 0  48.55n {vdd}  49.25n {vdd}
+ 49.35n 0  56.45n 0  56.55n {vdd}  57.25n {vdd}  57.35n 0  64.45n 0
+ 64.55n {vdd}  65.25n {vdd}  65.35n 0  80.45n 0  80.55n {vdd}  81.25n {vdd}
+ 81.35n 0)
vbdt   bdt_pin 0 pwl(
+ 0n {vdd}  8.2n {vdd}  8.3n 0  9.45n 0  9.55n {vdd}  16.2n {vdd}
+ 16.3n 0  17.45n 0  17.55n {vdd}  24.2n {vdd}  24.3n 0  25.45n 0
+ 25.55n {vdd}  32.2n {vdd}  32.3n 0  33.45n 0  33.55n {vdd}  40.2n {vdd}
+ 40.3n 0  41.45n 0  41.55n {vdd}  48.2n {vdd}  48.3n 0  49.45n 0
+ 49.55n {vdd}  56.2n {vdd}  56.3n 0  57.45n 0  57.55n {vdd}  64.2n {vdd}
+ 64.3n 0  65.45n 0  65.55n {vdd}  72.2n {vdd}  72.3n 0  73.45n 0
+ 73.55n {vdd}  80.2n {vdd}  80.3n 0  81.45n 0  81.55n {vdd}  88.2n {vdd}
+ 88.3n 0  89.45n 0  89.55n {vdd})
vwce   wce_pin 0 pwl(
+ 0n {vdd}  4.15n {vdd}  4.25n 0  12.15n 0  12.25n {vdd}  15.3n {vdd}
+ 15.4n 0  20.15n 0  20.25n {vdd}  28.15n {vdd}  28.25n 0  31.3n 0
+ 31.4n {vdd}  36.15n {vdd}  36.25n 0  44.15n 0  44.25n {vdd}  47.3n {vdd}
+ 47.4n 0  52.15n 0  52.25n {vdd}  60.15n {vdd}  60.25n 0  68.15n 0
+ 68.25n {vdd}  71.3n {vdd}  71.4n 0  76.15n 0  76.25n {vdd}  84.15n {vdd}
+ 84.25n 0  87.3n 0  87.4n {vdd}  92.15n {vdd}  92.25n 0  95.3n 0
+ 95.4n {vdd}  100.15n {vdd}  100.25n 0)
vsae   sae_pin 0 pwl(
+ 0n 0  24.75n 0  24.85n {vdd}  27.85n {vdd}  27.95n 0  32.75n 0
+ 32.85n {vdd}  35.85n {vdd}  35.95n 0  56.75n 0  56.85n {vdd}  59.85n {vdd}
+ 59.95n 0  80.75n 0  80.85n {vdd}  83.85n {vdd}  83.95n 0  88.75n 0
+ 88.85n {vdd}  91.85n {vdd}  91.95n 0)
vdin   din_pin 0 pwl(
+ 0n {vdd}  4.05n {vdd}  4.15n 0  7.35n 0  7.45n {vdd}  12.05n {vdd}
+ 12.15n 0  20.05n 0  20.15n {vdd}  23.35n {vdd}  23.45n 0  28.05n 0
+ 28.15n {vdd}  36.05n {vdd}  36.15n 0  44.05n 0  44.15n {vdd}  52.05n {vdd}
+ 52.15n 0  60.05n 0  60.15n {vdd}  63.35n {vdd}  63.45n 0  68.05n 0
+ 68.15n {vdd}  76.05n {vdd}  76.15n 0  79.35n 0  79.45n {vdd}  84.05n {vdd}
+ 84.15n 0  92.05n 0  92.15n {vdd}  100.05n {vdd}  100.15n 0)

* Stored data at the start
* Rows 5 and 6 start opposite to their first writes, so both writes flip a cell.
* The inner nets carry the names of the extracted column (xcell0_q for xcell0.q).
.ic v(xdut.xcell0_q)={vdd} v(xdut.xcell0_qb)=0 v(xdut.xcell1_q)=0 v(xdut.xcell1_qb)={vdd}
+ v(xdut.xcell2_q)={vdd} v(xdut.xcell2_qb)=0 v(xdut.xcell3_q)=0 v(xdut.xcell3_qb)={vdd}
+ v(xdut.xcell4_q)={vdd} v(xdut.xcell4_qb)=0 v(xdut.xcell5_q)=0 v(xdut.xcell5_qb)={vdd}
+ v(xdut.xcell6_q)={vdd} v(xdut.xcell6_qb)=0 v(xdut.xcell7_q)=0 v(xdut.xcell7_qb)={vdd}
+ v(xdut.xcell8_q)={vdd} v(xdut.xcell8_qb)=0 v(xdut.xcell9_q)=0 v(xdut.xcell9_qb)={vdd}
+ v(xdut.xcell10_q)={vdd} v(xdut.xcell10_qb)=0 v(xdut.xcell11_q)=0 v(xdut.xcell11_qb)={vdd}
+ v(xdut.xcell12_q)={vdd} v(xdut.xcell12_qb)=0 v(xdut.xcell13_q)=0 v(xdut.xcell13_qb)={vdd}
+ v(xdut.xcell14_q)={vdd} v(xdut.xcell14_qb)=0 v(xdut.xcell15_q)=0 v(xdut.xcell15_qb)={vdd}
.ic v(q)=0 v(xdut.xsense_qb)={vdd}

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------
.control
set num_threads=1
save v(vdd) v(q) v(sae) v(wl5) v(wl6) v(xdut.bl) v(xdut.blb)
tran 2p 104n 0 10p
let half = v(vdd)[0] / 2
let wordline = v(wl5) + v(wl6)
let difference = v(xdut.bl) - v(xdut.blb)

* Reads
compose read_cycles values 3 4 7 10 11
compose read_data   values 1 0 1 0 1
let errors = 0
let split_worst = 10
let split_early = 10
let split_late = 10
let sense_worst = 0
let index = 0
while index lt length(read_cycles)
  let start = read_cycles[index] * 8n
  let stop = start + 8n
  let sign = 2 * read_data[index] - 1
  meas tran word_rise when wordline=$&half rise=1 from=$&start to=$&stop
  meas tran sense_rise when v(sae)=$&half rise=1 from=$&start to=$&stop
  let early = word_rise + 300p
  let late = word_rise + 450p
  meas tran split_sense find difference at=$&sense_rise
  meas tran split_300 find difference at=$&early
  meas tran split_450 find difference at=$&late
  let split_worst = min(split_worst, sign * split_sense)
  let split_early = min(split_early, sign * split_300)
  let split_late = min(split_late, sign * split_450)
  let output_time = -1
  meas tran output_time when v(q)=$&half cross=1 from=$&sense_rise to=$&stop
  if output_time gt 0
    let sense_worst = max(sense_worst, output_time - sense_rise)
  else
    let errors = errors + 1
  end
  let sample = stop - 100p
  meas tran output find v(q) at=$&sample
  if sign * (output - half) lt 0
    let errors = errors + 1
  end
  let index = index + 1
end

* Writes, with the output held
compose write_cycles values 1 2 5 6 8 9
compose write_held   values 0 0 0 0 1 1
let index = 0
while index lt length(write_cycles)
  let start = write_cycles[index] * 8n
  let stop = start + 8n
  meas tran output_high max v(q) from=$&start to=$&stop
  meas tran output_low min v(q) from=$&start to=$&stop
  if write_held[index] gt 0.5
    if output_low lt half
      let errors = errors + 1
    end
  else
    if output_high gt half
      let errors = errors + 1
    end
  end
  let index = index + 1
end

* Figures
let split_mv = split_worst * 1000
let split_300ps_mv = split_early * 1000
let split_450ps_mv = split_late * 1000
let sense_q_ns = sense_worst * 1e9
echo "column_errors = $&errors"
echo "split_mv = $&split_mv"
echo "split_300ps_mv = $&split_300ps_mv"
echo "split_450ps_mv = $&split_450ps_mv"
echo "sense_q_ns = $&sense_q_ns"
.endc
.end

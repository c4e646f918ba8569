* offset: linetag_sense_amp input offset by bisection
* ------------------------------------------------------------------------------
* offset.sp    Sense amplifier offset on its column load
* ------------------------------------------------------------------------------
.param vdd=1.8

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------
vsupply vdd 0 {vdd}

* ------------------------------------------------------------------------------
* Sense amplifier and its next stage
* ------------------------------------------------------------------------------
xdut bl blb sae q vdd 0 linetag_sense_amp
xcapture 0 q 0 0 vdd vdd capture_q sky130_fd_sc_hd__dfxtp_1

* Output wire estimate
cq q 0 10f

* ------------------------------------------------------------------------------
* Column load
* ------------------------------------------------------------------------------
* Every wordline is held low, so the cells add only their access drains.
xprecharge bl blb bdt wce bs vdd 0 linetag_precharge
xwrite     bl blb bs din vdd 0 linetag_write_driver
xcell0  bl blb wordline vdd 0 linetag_bitcell
xcell1  bl blb wordline vdd 0 linetag_bitcell
xcell2  bl blb wordline vdd 0 linetag_bitcell
xcell3  bl blb wordline vdd 0 linetag_bitcell
xcell4  bl blb wordline vdd 0 linetag_bitcell
xcell5  bl blb wordline vdd 0 linetag_bitcell
xcell6  bl blb wordline vdd 0 linetag_bitcell
xcell7  bl blb wordline vdd 0 linetag_bitcell
xcell8  bl blb wordline vdd 0 linetag_bitcell
xcell9  bl blb wordline vdd 0 linetag_bitcell
xcell10 bl blb wordline vdd 0 linetag_bitcell
xcell11 bl blb wordline vdd 0 linetag_bitcell
xcell12 bl blb wordline vdd 0 linetag_bitcell
xcell13 bl blb wordline vdd 0 linetag_bitcell
xcell14 bl blb wordline vdd 0 linetag_bitcell
xcell15 bl blb wordline vdd 0 linetag_bitcell

* Wire estimates
cbl  bl  0 12f
cblb blb 0 12f
cbdt bdt 0 4f
cwce wce 0 4f
csae sae 0 4f

* ------------------------------------------------------------------------------
* Control inputs
* ------------------------------------------------------------------------------
xbuffer_bdt  bdt_pin  0 0 vdd vdd bdt      sky130_fd_sc_hd__buf_2
xbuffer_sae  sae_pin  0 0 vdd vdd sae      sky130_fd_sc_hd__buf_2
xbuffer_wce  high_pin 0 0 vdd vdd wce      sky130_fd_sc_hd__buf_2
xbuffer_din  low_pin  0 0 vdd vdd din      sky130_fd_sc_hd__buf_2
xbuffer_word low_pin  0 0 vdd vdd wordline sky130_fd_sc_hd__buf_2

vhigh high_pin 0 {vdd}
vlow  low_pin  0 0
vbdt  bdt_pin  0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
vsae  sae_pin  0 pwl(0 0 2.5n 0 2.6n {vdd})

* ------------------------------------------------------------------------------
* Bitline split
* ------------------------------------------------------------------------------
* Each bitline is pulled from the supply to its level through 5 kohm once the
* precharge is off, and has settled within 10 time constants when SAE rises. A
* positive split lowers BLB, so a right read of it gives Q high. Q is read 3 ns
* after SAE rises, about when CLK would fall, so that a slow decision still counts.
* The drops are DC sources that the search alters, so the circuit is read once.
vstep      step      0 pwl(0 0 1.1n 0 1.2n 1)
vdrop_bl   drop_bl   0 0
vdrop_blb  drop_blb  0 0
bsplit_bl  split_bl  0 v = v(vdd) - v(step) * v(drop_bl)
bsplit_blb split_blb 0 v = v(vdd) - v(step) * v(drop_blb)
rsplit_bl  split_bl  bl  5k
rsplit_blb split_blb blb 5k

* ------------------------------------------------------------------------------
* Bisection
* ------------------------------------------------------------------------------
.control
set num_threads=1
save v(vdd) v(q)

* Range check
* A 10 ps step moved one sample's offset by one bisection step (0.16 mV) against
* 2 ps, in less than half the time.
* Both ends must decide opposite ways, or the offset lies outside the range.
* Scalars are kept in shell variables, since every tran opens a new plot.
set low = -80m
set high = 80m
alter vdrop_bl = 80m
alter vdrop_blb = 0
tran 10p 5.5n
let decided_low = v(q)[length(v(q)) - 1] gt v(vdd)[0] / 2
set decided_low = "$&decided_low"
alter vdrop_bl = 0
alter vdrop_blb = 80m
tran 10p 5.5n
let decided_high = v(q)[length(v(q)) - 1] gt v(vdd)[0] / 2
let outside = $decided_low + 1 - decided_high

* Bisection
* An offset outside the range gives no figure, so the sample fails.
if outside gt 0
  echo "Error: the offset lies outside the search range of 80 mV"
else
  repeat 10
    let middle = ($low + $high) / 2
    set middle = "$&middle"
    let drop_bl = max(0, -$middle)
    let drop_blb = max(0, $middle)
    alter vdrop_bl = $&drop_bl
    alter vdrop_blb = $&drop_blb
    tran 10p 5.5n
    let decided = v(q)[length(v(q)) - 1] gt v(vdd)[0] / 2
    if decided
      set high = "$middle"
    else
      set low = "$middle"
    end
  end
  let offset_mv = ($low + $high) / 2 * 1000
  echo "offset_mv = $&offset_mv"
end
.endc
.end

linetag model bench, one mismatch draw of the sense amplifier and the cell
* ------------------------------------------------------------------------------
* mismatch.sp    Sense offset and cell current of one seed
* ------------------------------------------------------------------------------
* ngspice keeps the first seed option it reads and the last value of a
* parameter, so the seed goes ahead of the header and the switch after it.
.option seed=@SEED@
.include @HEADER@
.param MC_MM_SWITCH=1
.include @NETLIST@

* Supply
vsupply vdd  0 {vdd}
vlow    low  0 0
vhigh   high 0 {vdd}

* ------------------------------------------------------------------------------
* Column with its sense amplifier
* ------------------------------------------------------------------------------
* Every wordline is held low, so the cells add only their load.
xcol low low low low low low low low low low low low low low low low
+ bdt high sae low q vdd 0 linetag_column
xload 0 q 0 0 vdd vdd load_q sky130_fd_sc_hd__dfxtp_1
cwire q 0 10f

* SAE comes through the macro's last two stages with the input charge of the
* other 15 columns, so that its edge is that of the macro.
xbuffer_bdt bdt_pin 0 0 vdd vdd bdt sky130_fd_sc_hd__buf_2
xsaeb       sae_pin high 0 0 vdd vdd saeb sky130_fd_sc_hd__nand2_2
xsae        saeb 0 0 vdd vdd sae sky130_fd_sc_hd__inv_16
csae        sae  0 @C_SAE@
vbdt bdt_pin 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
vsae sae_pin 0 pwl(0 0 2.5n 0 2.6n {vdd})

* Bitline split
* Each bitline is pulled from the supply to its level through 5 kohm once the
* precharge is off, and has settled within 10 time constants when SAE rises. A
* positive split lowers BLB, so a right read of it gives Q high.
vstep      step      0 pwl(0 0 1.1n 0 1.2n 1)
vdrop_bl   drop_bl   0 0
vdrop_blb  drop_blb  0 0
bsplit_bl  split_bl  0 v = v(vdd) - v(step) * v(drop_bl)
bsplit_blb split_blb 0 v = v(vdd) - v(step) * v(drop_blb)
rsplit_bl  split_bl  xcol.bl  5k
rsplit_blb split_blb xcol.blb 5k

* ------------------------------------------------------------------------------
* Cell
* ------------------------------------------------------------------------------
vcell_wordline cell_wordline 0 {vdd}
vcell_bitline  cell_bitline  0 {vdd}
vcell_bitlineb cell_bitlineb 0 {vdd}
xcell cell_bitline cell_bitlineb cell_wordline vdd 0 linetag_bitcell
* The operating point alone can settle on the cell's metastable point under
* some draws, so the stored 0 is set as an initial condition and the current
* is read at the end of a short transient.
.ic v(xcell.q)=0 v(xcell.qb)={vdd}

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------
.control
set num_threads=1
save v(vdd) v(q) v(xcell.q) v(xcell.qb) i(vcell_bitline)

* Cell current, with the cell still holding its 0
tran 10p 1n
let last = length(time) - 1
let cell_current = -i(vcell_bitline)[last]
let cell_stored = v(xcell.qb)[last] - v(xcell.q)[last]
echo "cell_current = $&cell_current"
echo "cell_stored = $&cell_stored"

* Range check
* Both ends must decide opposite ways, or the offset lies outside the range.
set low = -@RANGE@
set high = @RANGE@
alter vdrop_bl = @RANGE@
alter vdrop_blb = 0
tran 10p @STOP@
let decided_low = v(q)[length(v(q)) - 1] gt v(vdd)[0] / 2
set decided_low = "$&decided_low"
alter vdrop_bl = 0
alter vdrop_blb = @RANGE@
tran 10p @STOP@
let decided_high = v(q)[length(v(q)) - 1] gt v(vdd)[0] / 2
let outside = $decided_low + 1 - decided_high

* Bisection
if outside gt 0
  echo "Error: the offset lies outside the search range of @RANGE@ V"
else
  repeat @STEPS@
    let middle = ($low + $high) / 2
    set middle = "$&middle"
    let drop_bl = max(0, -$middle)
    let drop_blb = max(0, $middle)
    alter vdrop_bl = $&drop_bl
    alter vdrop_blb = $&drop_blb
    tran 10p @STOP@
    let decided = v(q)[length(v(q)) - 1] gt v(vdd)[0] / 2
    if decided
      set high = "$middle"
    else
      set low = "$middle"
    end
  end
  let offset = ($low + $high) / 2
  echo "offset = $&offset"
end
.endc

.end

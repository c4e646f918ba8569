linetag model bench, cell read current against bitline voltage
* ------------------------------------------------------------------------------
* cell.sp    Read current of one cell, wordline high
* ------------------------------------------------------------------------------
.include @HEADER@
.include @NETLIST@

* Supply and terminals
vsupply   vdd        0 {vdd}
vwordline wordline   0 {vdd}
vbitline  bitline    0 {vdd}
vbitlineb bitline_b  0 {vdd}

* Cell storing 0 on the BL side
xcell bitline bitline_b wordline vdd 0 linetag_bitcell
.nodeset v(xcell.q)=0 v(xcell.qb)={vdd}

* Sweep
* BL falls from the supply at each wordline level, so each point starts from
* the stored state of the one before.
.control
set num_threads=1
dc vbitline @VDD@ 0 @STEP@ vwordline 0 @VDD@ @WORDLINE_STEP@
let current = -i(vbitline)
let stored = v(xcell.qb) - v(xcell.q)
wrdata cell.txt current stored v(wordline)
.endc

.end

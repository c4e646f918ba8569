* snm: linetag_bitcell butterfly curves in read condition
* ------------------------------------------------------------------------------
* snm.sp    Bitcell butterfly curves in read condition
* ------------------------------------------------------------------------------
.param vdd=1.8

* Supply and read condition
vsupply vdd    0 {vdd}
vword   wl     0 {vdd}
vbit    bl     0 {vdd}
vbitb   blb    0 {vdd}

x1 bl blb wl vdd 0 linetag_bitcell

* Forcing sources on the storage nodes
* Each node is forced through its own resistor, which .control switches between
* 1 mohm and 1 Tohm, so both curves come from one instance and one mismatch draw.
rforce_q  x1.q  force_q  1e12
vforce_q  force_q  0 0
rforce_qb x1.qb force_qb 1e12
vforce_qb force_qb 0 0

.control
set num_threads=1
op
let supply = v(vdd)
set supply = "$&supply"

* q forced, qb read
alter rforce_q = 1e-3
dc vforce_q 0 $supply 2m
wrdata butterfly_q.txt v(x1.qb)

* qb forced, q read
alter rforce_q = 1e12
alter rforce_qb = 1e-3
dc vforce_qb 0 $supply 2m
wrdata butterfly_qb.txt v(x1.q)
.endc
.end

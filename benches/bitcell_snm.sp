* bitcell_snm: read static noise margin of sram_bitcell
* =============================================================================
* bitcell_snm.sp: read butterfly of the 6T bitcell
* =============================================================================
.lib cornerMOSlv.lib mos_tt
.param vdd=1.2
.option num_threads=1 method=gear reltol=1e-4

* -----------------------------------------------------------------------------
* Read bias
* -----------------------------------------------------------------------------
vsupply supply 0 {vdd}
rsupply supply vdd 1
vword   word   0 {vdd}
rword   word   wl 10
vbit    bit    0 {vdd}
rbl     bit    bl  10
rblb    bit    blb 10

x1 bl blb wl vdd 0 sram_bitcell

* Half-cell forcing
* Each storage node is forced in turn through 10 ohm while the other node's
* resistor is raised to 1 Tohm. Both halves then come from the same instance,
* so a mismatch sample gives the butterfly of one cell.
vforce force 0 0
rforce_q  force x1.q  10
rforce_qb force x1.qb 1e12

.control
op
let top = v(supply)
set top = $&top
dc vforce 0 $top 2m
set wr_singlescale
set wr_vecnames
wrdata snm_force_q.txt v(x1.q) v(x1.qb)
alter rforce_q  resistance = 1e12
alter rforce_qb resistance = 10
dc vforce 0 $top 2m
wrdata snm_force_qb.txt v(x1.q) v(x1.qb)
.endc

.end

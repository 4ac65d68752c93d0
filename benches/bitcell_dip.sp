* bitcell_dip: read SNM of sram_bitcell with the high-side bitline dipped
* =============================================================================
* bitcell_dip.sp: read butterflies of the 6T bitcell under a bitline dip
* =============================================================================
.lib cornerMOSlv.lib mos_tt
.param vdd=1.2 dip=0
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

* Bitline dip
* A sink of dip / 10 ohm on one bitline holds it at vdd - dip behind the same
* 10 ohm. A current source adds nothing to the matrix, so dip = 0 solves
* exactly the circuit of bitcell_snm.sp. The first butterfly dips bl, the side
* of q, and the second dips blb.
isink_bl  bl  0 {dip/10}
isink_blb blb 0 0

x1 bl blb wl vdd 0 sram_bitcell

* Half-cell forcing
vforce force 0 0
rforce_q  force x1.q  10
rforce_qb force x1.qb 1e12

.control
op
let top = v(supply)
set top = $&top
let sink = @isink_bl[dc]
set sink = $&sink
set wr_singlescale
set wr_vecnames
shell mkdir -p high_q high_qb

* bl dipped, q high
dc vforce 0 $top 2m
wrdata high_q/snm_force_q.txt v(x1.q) v(x1.qb)
alter rforce_q  resistance = 1e12
alter rforce_qb resistance = 10
dc vforce 0 $top 2m
wrdata high_q/snm_force_qb.txt v(x1.q) v(x1.qb)

* blb dipped, qb high
alter isink_bl  dc = 0
alter isink_blb dc = $sink
alter rforce_q  resistance = 10
alter rforce_qb resistance = 1e12
dc vforce 0 $top 2m
wrdata high_qb/snm_force_q.txt v(x1.q) v(x1.qb)
alter rforce_q  resistance = 1e12
alter rforce_qb resistance = 10
dc vforce 0 $top 2m
wrdata high_qb/snm_force_qb.txt v(x1.q) v(x1.qb)
.endc

.end

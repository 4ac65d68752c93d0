v {xschem version=3.4.7 file_version=1.2
* =============================================================================
* sram_header.sch: unit PMOS header of a gated rail
* =============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -100 0 1 {name=p1 lab=vdd}
C {iopin.sym} 200 100 0 0 {name=p2 lab=vvp}
C {ipin.sym} -200 0 0 0 {name=p3 lab=hdr_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mheader l=0.30u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
N -200 -100 120 -100 {lab=vdd}
N 20 -100 20 -30 {lab=vdd}
N 20 0 120 0 {lab=vdd}
N 120 0 120 -100 {lab=vdd}
N 20 30 20 100 {lab=vvp}
N 20 100 200 100 {lab=vvp}
N -200 0 -20 0 {lab=hdr_n}
T {L 0.30: about 9.4 nA off at ff_hot and 300 ohm on at fs_hot a unit.
A longer L gives no better product of the two. 2 um fingers.} 140 -30 0 0 0.2 0.2 {}

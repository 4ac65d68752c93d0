v {xschem version=3.4.7 file_version=1.2
* =============================================================================
* sram_decap.sch: unit MOS decoupling capacitor, about 1 pF
* =============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 1 {name=p1 lab=rail}
C {iopin.sym} -200 100 0 1 {name=p2 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mdecap l=4u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N -200 0 -20 0 {lab=rail}
N -200 100 160 100 {lab=vss}
N 20 30 20 100 {lab=vss}
N 20 0 120 0 {lab=vss}
N 120 0 120 100 {lab=vss}
N 20 -30 20 -60 {lab=vss}
N 20 -60 160 -60 {lab=vss}
N 160 -60 160 100 {lab=vss}
T {80 um2 of gate for 1 pF. L 4 um keeps the channel RC near 50 ps.} 180 -30 0 0 0.2 0.2 {}

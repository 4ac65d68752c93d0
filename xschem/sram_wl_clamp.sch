v {xschem version=3.4.7 file_version=1.2
* =============================================================================
* sram_wl_clamp.sch: always-on wordline clamp
* =============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 200 -100 0 0 {name=p1 lab=wl}
C {ipin.sym} -200 0 0 0 {name=p2 lab=clamp_on}
C {iopin.sym} -200 100 0 1 {name=p3 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mclamp l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 -30 20 -100 {lab=wl}
N 20 -100 200 -100 {lab=wl}
N -200 0 -20 0 {lab=clamp_on}
N -200 100 120 100 {lab=vss}
N 20 30 20 100 {lab=vss}
N 20 0 120 0 {lab=vss}
N 120 0 120 100 {lab=vss}
T {Holds wl below 0.1 V against a 1 um driver PMOS at ff_hot.} 140 -30 0 0 0.2 0.2 {}

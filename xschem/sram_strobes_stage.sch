v {xschem version=3.4.7 file_version=1.2
* =============================================================================
* sram_strobes_stage.sch: long-gate inverter stage of the strobe delays
* =============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=in}
C {opin.sym} 200 0 0 0 {name=p2 lab=out}
C {iopin.sym} -200 -160 0 1 {name=p3 lab=vvp}
C {iopin.sym} -200 160 0 1 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=Mup l=0.26u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=Mdown l=0.26u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -200 -160 60 -160 {lab=vvp}
N -200 160 60 160 {lab=vss}
N -200 0 -20 0 {lab=in}
N 20 -90 20 -160 {lab=vvp}
N 20 -60 60 -60 {lab=vvp}
N 60 -60 60 -160 {lab=vvp}
N 20 -30 20 30 {lab=out}
N -20 -60 -20 60 {lab=in}
N 20 90 20 160 {lab=vss}
N 20 60 60 60 {lab=vss}
N 60 60 60 160 {lab=vss}
N 20 0 200 0 {lab=out}
T {Twice the NMOS for an even edge.} 80 -80 0 0 0.2 0.2 {}
T {Twice minimum length, so each stage adds
delay at the least width and leakage.} 80 50 0 0 0.2 0.2 {}

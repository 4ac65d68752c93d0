v {xschem version=3.4.7 file_version=1.2
* =============================================================================
* sram_strobes_nand.sch: NAND2 ahead of the write and sense launches
* =============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -100 -100 0 0 {name=p1 lab=a}
C {ipin.sym} -100 140 0 0 {name=p2 lab=b}
C {opin.sym} 500 -20 0 0 {name=p3 lab=y}
C {iopin.sym} -100 -160 0 1 {name=p4 lab=vvp}
C {iopin.sym} -100 240 0 1 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=Mup_a l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=Mup_b l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 40 0 0 {name=Mdown_a l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 140 0 0 {name=Mdown_b l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 320 90 0 1 {name=l1 sig_type=std_logic lab=stack}
N -100 -160 360 -160 {lab=vvp}
N -100 240 360 240 {lab=vss}
N -100 -100 80 -100 {lab=a}
N 40 -100 40 40 {lab=a}
N 40 40 280 40 {lab=a}
N -100 140 280 140 {lab=b}
N 240 140 240 -100 {lab=b}
N 240 -100 280 -100 {lab=b}
N 120 -130 120 -160 {lab=vvp}
N 120 -100 160 -100 {lab=vvp}
N 160 -100 160 -160 {lab=vvp}
N 320 -130 320 -160 {lab=vvp}
N 320 -100 360 -100 {lab=vvp}
N 360 -100 360 -160 {lab=vvp}
N 120 -70 120 -20 {lab=y}
N 120 -20 320 -20 {lab=y}
N 320 -70 320 10 {lab=y}
N 320 -20 500 -20 {lab=y}
N 320 70 320 110 {lab=stack}
N 320 170 320 240 {lab=vss}
N 320 40 360 40 {lab=vss}
N 360 40 360 240 {lab=vss}
N 320 140 360 140 {lab=vss}
T {Parallel pull-ups, one device pulls up.} 380 -140 0 0 0.2 0.2 {}
T {Series pair at twice the inverter width.} 380 70 0 0 0.2 0.2 {}

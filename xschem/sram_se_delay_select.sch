v {xschem version=3.4.7 file_version=1.2
* =============================================================================
* sram_se_delay_select.sch: trim code decode, NOR2 and inverter
* =============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=a}
C {ipin.sym} -300 100 0 0 {name=p2 lab=b}
C {opin.sym} 700 200 0 0 {name=p3 lab=s}
C {opin.sym} 700 0 0 0 {name=p4 lab=s_n}
C {iopin.sym} -300 -360 0 1 {name=p5 lab=vvp}
C {iopin.sym} -300 260 0 1 {name=p6 lab=vss}
N -300 -360 560 -360 {lab=vvp}
N -300 260 560 260 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 0 {name=Mup_a l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=Mup_b l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=Mdown_a l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=Mdown_b l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 120 -150 0 1 {name=l1 sig_type=std_logic lab=mid}
N 120 -230 120 -360 {lab=vvp}
N 120 -170 120 -130 {lab=mid}
N 120 -70 120 40 {lab=s}
N 120 -200 160 -200 {lab=vvp}
N 120 -100 160 -100 {lab=vvp}
N 160 -100 160 -360 {lab=vvp}
N 20 40 220 40 {lab=s}
N 20 70 20 40 {lab=s}
N 220 70 220 40 {lab=s}
N 20 130 20 260 {lab=vss}
N 20 100 60 100 {lab=vss}
N 60 100 60 260 {lab=vss}
N 220 130 220 260 {lab=vss}
N 220 100 260 100 {lab=vss}
N 260 100 260 260 {lab=vss}
N -300 -200 80 -200 {lab=a}
N -100 -200 -100 100 {lab=a}
N -100 100 -20 100 {lab=a}
N -300 100 -200 100 {lab=b}
N -200 100 -200 180 {lab=b}
N -200 180 160 180 {lab=b}
N 160 180 160 100 {lab=b}
N 160 100 180 100 {lab=b}
N 40 -100 80 -100 {lab=b}
N 40 -100 40 -20 {lab=b}
N 40 -20 -200 -20 {lab=b}
N -200 -20 -200 100 {lab=b}
N 220 40 300 40 {lab=s}
N 300 0 300 40 {lab=s}
N 300 0 480 0 {lab=s}
N 400 0 400 200 {lab=s}
N 400 200 700 200 {lab=s}
N 480 -60 480 60 {lab=s}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -60 0 0 {name=Minv_p l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 60 0 0 {name=Minv_n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 520 -90 520 -360 {lab=vvp}
N 520 -60 560 -60 {lab=vvp}
N 560 -60 560 -360 {lab=vvp}
N 520 90 520 260 {lab=vss}
N 520 60 560 60 {lab=vss}
N 560 60 560 260 {lab=vss}
N 520 -30 520 30 {lab=s_n}
N 520 0 700 0 {lab=s_n}
T {Static decode, size does not matter.} -280 -300 0 0 0.2 0.2 {}

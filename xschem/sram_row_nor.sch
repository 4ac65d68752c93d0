v {xschem version=3.4.7 file_version=1.2
* =============================================================================
* sram_row_nor.sch: NOR3 of the row decoder
* =============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -100 0 0 {name=p1 lab=low_n}
C {ipin.sym} -200 -200 0 0 {name=p2 lab=high_n}
C {ipin.sym} -200 -300 0 0 {name=p3 lab=en_n}
C {opin.sym} 900 40 0 0 {name=p4 lab=wlx}
C {iopin.sym} -200 -400 0 1 {name=p5 lab=vvp}
C {iopin.sym} -200 200 0 1 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -300 0 0 {name=Mup_en l=0.13u w=0.90u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -200 0 0 {name=Mup_high l=0.13u w=0.90u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -100 0 0 {name=Mup_low l=0.13u w=0.90u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=Mdown_en l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=Mdown_high l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=Mdown_low l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 720 -250 0 1 {name=l1 sig_type=std_logic lab=s1}
C {lab_wire.sym} 720 -150 0 1 {name=l2 sig_type=std_logic lab=s2}
N -200 -400 760 -400 {lab=vvp}
N -200 200 560 200 {lab=vss}
N -200 -300 680 -300 {lab=en_n}
N -200 -200 680 -200 {lab=high_n}
N -200 -100 680 -100 {lab=low_n}
N 720 -330 720 -400 {lab=vvp}
N 720 -270 720 -230 {lab=s1}
N 720 -170 720 -130 {lab=s2}
N 720 -70 720 40 {lab=wlx}
N 720 -300 760 -300 {lab=vvp}
N 720 -200 760 -200 {lab=vvp}
N 720 -100 760 -100 {lab=vvp}
N 760 -100 760 -400 {lab=vvp}
N 120 40 900 40 {lab=wlx}
N 40 -300 40 100 {lab=en_n}
N 40 100 80 100 {lab=en_n}
N 240 -200 240 100 {lab=high_n}
N 240 100 280 100 {lab=high_n}
N 440 -100 440 100 {lab=low_n}
N 440 100 480 100 {lab=low_n}
N 120 70 120 40 {lab=wlx}
N 120 130 120 200 {lab=vss}
N 120 100 160 100 {lab=vss}
N 160 100 160 200 {lab=vss}
N 320 70 320 40 {lab=wlx}
N 320 130 320 200 {lab=vss}
N 320 100 360 100 {lab=vss}
N 360 100 360 200 {lab=vss}
N 520 70 520 40 {lab=wlx}
N 520 130 520 200 {lab=vss}
N 520 100 560 100 {lab=vss}
N 560 100 560 200 {lab=vss}
T {Three in series at three times the NMOS width,
the enable at the rail end.} 790 -260 0 0 0.2 0.2 {}
T {One wordline-driver gate of load.} 100 220 0 0 0.2 0.2 {}

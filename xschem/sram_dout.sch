v {xschem version=3.4.7 file_version=1.2
* =============================================================================
* sram_dout.sch: gated output driver with always-on hold
* =============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -250 0 0 {name=p1 lab=dq}
C {ipin.sym} -300 0 0 0 {name=p2 lab=hold}
C {opin.sym} 1200 0 0 0 {name=p3 lab=dout}
C {iopin.sym} -300 -300 0 1 {name=p4 lab=vvp}
C {iopin.sym} -300 300 0 1 {name=p5 lab=vss}
N -300 -300 850 -300 {lab=vvp}
N -300 300 1050 300 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=Mhold_up l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=Mhold_down l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 -230 20 -300 {lab=vvp}
N 20 -200 50 -200 {lab=vvp}
N 50 -200 50 -300 {lab=vvp}
N 20 230 20 300 {lab=vss}
N 20 200 50 200 {lab=vss}
N 50 200 50 300 {lab=vss}
N 20 -170 20 170 {lab=hold_n}
N -20 -200 -20 200 {lab=hold}
N -300 0 -20 0 {lab=hold}
C {lab_wire.sym} 200 100 0 0 {name=l1 sig_type=std_logic lab=hold_n}
T {hold inverted on the gated rail. Small load on the shared
hold line, pulls hold_n down within 50 ps at entry.} -280 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=Mdata_up l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -200 0 0 {name=Mgate_up l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=Mdata_down l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=Mgate_down l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 520 50 0 1 {name=l2 sig_type=std_logic lab=data_mid}
C {lab_wire.sym} 650 -120 0 0 {name=l3 sig_type=std_logic lab=dq_n}
N 320 -230 320 -300 {lab=vvp}
N 320 -200 350 -200 {lab=vvp}
N 350 -200 350 -300 {lab=vvp}
N 520 -230 520 -300 {lab=vvp}
N 520 -200 550 -200 {lab=vvp}
N 550 -200 550 -300 {lab=vvp}
N 320 -170 320 -120 {lab=dq_n}
N 520 -170 520 -30 {lab=dq_n}
N 320 -120 520 -120 {lab=dq_n}
N 520 30 520 70 {lab=data_mid}
N 520 130 520 300 {lab=vss}
N 520 0 550 0 {lab=vss}
N 520 100 550 100 {lab=vss}
N 550 0 550 300 {lab=vss}
N -300 -250 240 -250 {lab=dq}
N 240 -250 240 0 {lab=dq}
N 240 -200 280 -200 {lab=dq}
N 240 0 480 0 {lab=dq}
N 20 100 480 100 {lab=hold_n}
N 440 100 440 -200 {lab=hold_n}
N 440 -200 480 -200 {lab=hold_n}
T {NAND of dq and hold_n. The data devices drive the output stage
in about 30 ps, the gate devices force the output low as soon as
hold rises. The series pair matches the pull-up.} 240 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=Mdrive_up l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=Mdrive_down l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 -230 820 -300 {lab=vvp}
N 820 -200 850 -200 {lab=vvp}
N 850 -200 850 -300 {lab=vvp}
N 820 230 820 300 {lab=vss}
N 820 200 850 200 {lab=vss}
N 850 200 850 300 {lab=vss}
N 820 -170 820 170 {lab=dout}
N 780 -200 780 200 {lab=dq_n}
N 520 -120 780 -120 {lab=dq_n}
N 820 0 1200 0 {lab=dout}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=Mhold_clamp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1020 170 1020 0 {lab=dout}
N 1020 230 1020 300 {lab=vss}
N 1020 200 1050 200 {lab=vss}
N 1050 200 1050 300 {lab=vss}
N -100 0 -100 400 {lab=hold}
N -100 400 960 400 {lab=hold}
N 960 400 960 200 {lab=hold}
N 960 200 980 200 {lab=hold}
T {Output stage: rises and falls 10 fF within 0.1 ns at tt.} 870 -250 0 0 0.2 0.2 {}
T {Always-on hold clamp, narrow for
gate current in power-down.} 1070 150 0 0 0.2 0.2 {}

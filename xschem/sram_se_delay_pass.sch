v {xschem version=3.4.7 file_version=1.2
* =============================================================================
* sram_se_delay_pass.sch: transmission gate of one delay tap
* =============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -250 0 0 0 {name=p1 lab=tap}
C {ipin.sym} -250 200 0 0 {name=p2 lab=s}
C {ipin.sym} -250 240 0 0 {name=p3 lab=s_n}
C {opin.sym} 250 0 0 0 {name=p4 lab=mo}
C {iopin.sym} -250 -160 0 1 {name=p5 lab=vvp}
C {iopin.sym} -250 -200 0 1 {name=p6 lab=vss}
C {lab_pin.sym} -200 -160 0 1 {name=l1 sig_type=std_logic lab=vvp}
C {lab_pin.sym} -200 -200 0 1 {name=l2 sig_type=std_logic lab=vss}
N -250 -160 -200 -160 {lab=vvp}
N -250 -200 -200 -200 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 3 0 {name=Mpass_p l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 1 1 {name=Mpass_n l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 -120 0 1 {name=l3 sig_type=std_logic lab=vvp}
C {lab_pin.sym} 0 40 0 1 {name=l4 sig_type=std_logic lab=vss}
N 0 -80 0 -120 {lab=vvp}
N 0 80 0 40 {lab=vss}
N -30 -80 -100 -80 {lab=tap}
N -100 -80 -100 80 {lab=tap}
N -100 80 -30 80 {lab=tap}
N -250 0 -100 0 {lab=tap}
N 30 -80 100 -80 {lab=mo}
N 100 -80 100 80 {lab=mo}
N 100 80 30 80 {lab=mo}
N 100 0 250 0 {lab=mo}
N 0 -40 0 20 {lab=s_n}
N 0 20 160 20 {lab=s_n}
N 160 20 160 240 {lab=s_n}
N 160 240 -250 240 {lab=s_n}
N 0 120 0 200 {lab=s}
N 0 200 -250 200 {lab=s}
T {One pass gate a tap, the same path for every code.
The PMOS passes the rising edge at full level.} -240 -280 0 0 0.2 0.2 {}

v {xschem version=3.4.7 file_version=1.2
* =============================================================================
* sram_bitcell.sch: 6T bitcell
* =============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -320 0 1 {name=p1 lab=bl}
C {iopin.sym} 400 -320 0 0 {name=p2 lab=blb}
C {ipin.sym} -500 -260 0 0 {name=p3 lab=wl}
C {iopin.sym} 0 -320 0 0 {name=p4 lab=vdd}
C {iopin.sym} 0 300 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -60 0 0 {name=Mpu_left l=0.30u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 60 0 0 {name=Mpd_left l=0.13u w=0.40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -60 0 1 {name=Mpu_right l=0.30u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 60 0 1 {name=Mpd_right l=0.13u w=0.40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -250 -20 3 1 {name=Mpass_left l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 -20 1 0 {name=Mpass_right l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} -80 30 0 0 {name=l1 sig_type=std_logic lab=q}
C {lab_wire.sym} 80 30 0 1 {name=l2 sig_type=std_logic lab=qb}
N -400 -320 -400 300 {lab=bl}
N 400 -320 400 300 {lab=blb}
N -500 -260 500 -260 {lab=wl}
N -80 -160 80 -160 {lab=vdd}
N 0 -160 0 -320 {lab=vdd}
N -250 160 250 160 {lab=vss}
N 0 160 0 300 {lab=vss}
N -80 -90 -80 -160 {lab=vdd}
N -80 -60 -40 -60 {lab=vdd}
N -40 -60 -40 -160 {lab=vdd}
N -80 -30 -80 30 {lab=q}
N -120 -60 -120 60 {lab=qb}
N -80 90 -80 160 {lab=vss}
N -80 60 -40 60 {lab=vss}
N -40 60 -40 160 {lab=vss}
N 80 -90 80 -160 {lab=vdd}
N 80 -60 40 -60 {lab=vdd}
N 40 -60 40 -160 {lab=vdd}
N 80 -30 80 30 {lab=qb}
N 120 -60 120 60 {lab=q}
N 80 90 80 160 {lab=vss}
N 80 60 40 60 {lab=vss}
N 40 60 40 160 {lab=vss}
N -80 10 120 10 {lab=q}
N 80 -10 -120 -10 {lab=qb}
N -220 0 -80 0 {lab=q}
N -280 0 -400 0 {lab=bl}
N -250 -40 -250 -260 {lab=wl}
N -250 0 -250 160 {lab=vss}
N 220 0 80 0 {lab=qb}
N 280 0 400 0 {lab=blb}
N 250 -40 250 -260 {lab=wl}
N 250 0 250 160 {lab=vss}
T {Weak long pull-ups keep the cell writeable.} -180 -230 0 0 0.2 0.2 {}
T {Pull-downs: read SNM 162 mV at fs_hot, the widest that keeps
the array within the power-down leakage.} -180 190 0 0 0.2 0.2 {}
T {Narrowest NMOS access devices,
they set cell current and leakage.} 160 -120 0 0 0.2 0.2 {}

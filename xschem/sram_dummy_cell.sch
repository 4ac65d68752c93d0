v {xschem version=3.4.7 file_version=1.2
* =============================================================================
* sram_dummy_cell.sch: bitcell with every node on vss
* =============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -320 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 300 0 0 {name=p2 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -60 0 0 {name=Mpu_left l=0.30u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 60 0 0 {name=Mpd_left l=0.13u w=0.40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -60 0 1 {name=Mpu_right l=0.30u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 60 0 1 {name=Mpd_right l=0.13u w=0.40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -250 -20 3 1 {name=Mpass_left l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 -20 1 0 {name=Mpass_right l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -120 0 0 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 -120 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 30 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} -340 0 0 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 0 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} -250 -100 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 250 -100 0 1 {name=l8 sig_type=std_logic lab=vss}
N -40 -160 40 -160 {lab=vdd}
N 0 -160 0 -320 {lab=vdd}
N -250 160 250 160 {lab=vss}
N 0 160 0 300 {lab=vss}
N -80 -90 -80 -120 {lab=vss}
N -80 -60 -40 -60 {lab=vdd}
N -40 -60 -40 -160 {lab=vdd}
N -80 -30 -80 30 {lab=vss}
N -120 -60 -120 60 {lab=vss}
N -80 90 -80 160 {lab=vss}
N -80 60 -40 60 {lab=vss}
N -40 60 -40 160 {lab=vss}
N 80 -90 80 -120 {lab=vss}
N 80 -60 40 -60 {lab=vdd}
N 40 -60 40 -160 {lab=vdd}
N 80 -30 80 30 {lab=vss}
N 120 -60 120 60 {lab=vss}
N 80 90 80 160 {lab=vss}
N 80 60 40 60 {lab=vss}
N 40 60 40 160 {lab=vss}
N -80 10 120 10 {lab=vss}
N 80 -10 -120 -10 {lab=vss}
N -220 0 -80 0 {lab=vss}
N -280 0 -340 0 {lab=vss}
N -250 -40 -250 -100 {lab=vss}
N -250 0 -250 160 {lab=vss}
N 220 0 80 0 {lab=vss}
N 280 0 340 0 {lab=vss}
N 250 -40 250 -100 {lab=vss}
N 250 0 250 160 {lab=vss}
T {As the bitcell pull-ups, nodes on vss and bulk on the vdd well,
so only the well junction leaks.} -180 -230 0 0 0.2 0.2 {}
T {As the bitcell pull-downs and access devices, every terminal on vss,
so they carry no current.} -180 190 0 0 0.2 0.2 {}

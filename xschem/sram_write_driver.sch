v {xschem version=3.4.7 file_version=1.2
* =============================================================================
* sram_write_driver.sch: bitline write driver
* =============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 520 -260 0 1 {name=p1 lab=bl}
C {iopin.sym} 920 -260 0 0 {name=p2 lab=blb}
C {ipin.sym} -200 0 0 0 {name=p3 lab=d}
C {ipin.sym} -200 -220 0 0 {name=p4 lab=we_p}
C {iopin.sym} -200 -160 0 1 {name=p5 lab=vvp}
C {iopin.sym} -200 160 0 1 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=Mdata_inv_p l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=Mdata_inv_n l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -40 0 0 {name=Menable_bl l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 60 0 0 {name=Mdata_bl l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -40 0 0 {name=Menable_blb l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 60 0 0 {name=Mdata_blb l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 200 0 0 0 {name=l1 sig_type=std_logic lab=d_n}
C {lab_wire.sym} 520 10 0 1 {name=l2 sig_type=std_logic lab=mid_bl}
C {lab_wire.sym} 920 10 0 1 {name=l3 sig_type=std_logic lab=mid_blb}
N -200 -160 60 -160 {lab=vvp}
N -200 160 960 160 {lab=vss}
N -200 0 -20 0 {lab=d}
N 20 -90 20 -160 {lab=vvp}
N 20 -60 60 -60 {lab=vvp}
N 60 -60 60 -160 {lab=vvp}
N 20 -30 20 30 {lab=d_n}
N -20 -60 -20 60 {lab=d}
N 20 90 20 160 {lab=vss}
N 20 60 60 60 {lab=vss}
N 60 60 60 160 {lab=vss}
N 20 0 300 0 {lab=d_n}
N 300 0 300 60 {lab=d_n}
N 300 60 480 60 {lab=d_n}
N -100 0 -100 120 {lab=d}
N -100 120 840 120 {lab=d}
N 840 120 840 60 {lab=d}
N 840 60 880 60 {lab=d}
N -200 -220 880 -220 {lab=we_p}
N 480 -220 480 -40 {lab=we_p}
N 880 -220 880 -40 {lab=we_p}
N 520 -70 520 -260 {lab=bl}
N 520 -10 520 30 {lab=mid_bl}
N 520 90 520 160 {lab=vss}
N 520 -40 560 -40 {lab=vss}
N 560 -40 560 160 {lab=vss}
N 520 60 560 60 {lab=vss}
N 920 -70 920 -260 {lab=blb}
N 920 -10 920 30 {lab=mid_blb}
N 920 90 920 160 {lab=vss}
N 920 -40 960 -40 {lab=vss}
N 960 -40 960 160 {lab=vss}
N 920 60 960 60 {lab=vss}
T {Local data inverter, one gate load.
PMOS twice the NMOS for an even edge.} 80 -120 0 0 0.2 0.2 {}
T {Each series pair pulls 20 fF of bitline
below 10% in 0.5 ns at ss_cold.} 580 -120 0 0 0.2 0.2 {}

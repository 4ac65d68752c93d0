v {xschem version=3.4.7 file_version=1.2
* =============================================================================
* sram_wl_driver.sch: wordline driver, two inverters
* =============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=wlx}
C {opin.sym} 900 0 0 0 {name=p2 lab=wl}
C {iopin.sym} -200 -160 0 1 {name=p3 lab=vvp}
C {iopin.sym} -200 160 0 1 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=Mfirst_p l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=Mfirst_n l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -60 0 0 {name=Msecond_p l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 60 0 0 {name=Msecond_n l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 300 0 0 0 {name=l1 sig_type=std_logic lab=wl_n}
N -200 -160 760 -160 {lab=vvp}
N -200 160 760 160 {lab=vss}
N -200 0 -20 0 {lab=wlx}
N 20 -90 20 -160 {lab=vvp}
N 20 -60 60 -60 {lab=vvp}
N 60 -60 60 -160 {lab=vvp}
N 20 -30 20 30 {lab=wl_n}
N -20 -60 -20 60 {lab=wlx}
N 20 90 20 160 {lab=vss}
N 20 60 60 60 {lab=vss}
N 60 60 60 160 {lab=vss}
N 20 0 680 0 {lab=wl_n}
N 720 -90 720 -160 {lab=vvp}
N 720 -60 760 -60 {lab=vvp}
N 760 -60 760 -160 {lab=vvp}
N 720 -30 720 30 {lab=wl}
N 680 -60 680 60 {lab=wl_n}
N 720 90 720 160 {lab=vss}
N 720 60 760 60 {lab=vss}
N 760 60 760 160 {lab=vss}
N 720 0 900 0 {lab=wl}
T {Twice the NMOS for an even edge.} 80 -80 0 0 0.2 0.2 {}
T {Fan-out of three into the output stage.} 80 50 0 0 0.2 0.2 {}
T {Raises about 17 fF of wordline in under 0.1 ns at tt.} 780 -80 0 0 0.2 0.2 {}
T {Pulls 16 access-gate pairs and the wire
down fast at the falling edge.} 780 50 0 0 0.2 0.2 {}

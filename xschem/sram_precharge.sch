v {xschem version=3.4.7 file_version=1.2
* =============================================================================
* sram_precharge.sch: bitline precharge and equaliser
* =============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -260 0 1 {name=p1 lab=bl}
C {iopin.sym} 200 -260 0 0 {name=p2 lab=blb}
C {ipin.sym} -320 -20 0 0 {name=p3 lab=pre_n}
C {iopin.sym} -320 -200 0 1 {name=p4 lab=vvp}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 -120 0 0 {name=Mpre_left l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -120 0 1 {name=Mpre_right l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 20 1 0 {name=Mequalise l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 0 80 0 1 {name=l1 sig_type=std_logic lab=vvp}
N -200 -260 -200 120 {lab=bl}
N 200 -260 200 120 {lab=blb}
N -320 -200 100 -200 {lab=vvp}
N -100 -150 -100 -200 {lab=vvp}
N -100 -120 -60 -120 {lab=vvp}
N -60 -120 -60 -200 {lab=vvp}
N -100 -90 -100 -60 {lab=bl}
N -100 -60 -200 -60 {lab=bl}
N 100 -150 100 -200 {lab=vvp}
N 100 -120 60 -120 {lab=vvp}
N 60 -120 60 -200 {lab=vvp}
N 100 -90 100 -60 {lab=blb}
N 100 -60 200 -60 {lab=blb}
N -30 40 -200 40 {lab=bl}
N 30 40 200 40 {lab=blb}
N 0 40 0 80 {lab=vvp}
N -320 -20 140 -20 {lab=pre_n}
N -140 -120 -140 -20 {lab=pre_n}
N 140 -120 140 -20 {lab=pre_n}
N 0 0 0 -20 {lab=pre_n}
T {Restores 20 fF from 0 V to 95% in well under 1 ns at ss_cold.} 220 -140 0 0 0.2 0.2 {}
T {Evens the pair after the restore, half the precharge width.} 220 10 0 0 0.2 0.2 {}

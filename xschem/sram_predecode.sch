v {xschem version=3.4.7 file_version=1.2
* =============================================================================
* sram_predecode.sch: 2-to-4 predecoder, active-low outputs
* =============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=a1}
C {ipin.sym} -200 200 0 0 {name=p2 lab=a0}
C {opin.sym} 1200 -300 0 0 {name=p3 lab=p0_n}
C {opin.sym} 1200 -100 0 0 {name=p4 lab=p1_n}
C {opin.sym} 1200 100 0 0 {name=p5 lab=p2_n}
C {opin.sym} 1200 300 0 0 {name=p6 lab=p3_n}
C {iopin.sym} -200 -460 0 1 {name=p7 lab=vvp}
C {iopin.sym} -200 460 0 1 {name=p8 lab=vss}
N -200 -460 -150 -460 {lab=vvp}
N -200 460 -150 460 {lab=vss}
C {lab_pin.sym} -150 -460 0 1 {name=l1 sig_type=std_logic lab=vvp}
C {lab_pin.sym} -150 460 0 1 {name=l2 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -260 0 0 {name=Minv1_p l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -140 0 0 {name=Minv1_n l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -320 0 0 {name=l3 sig_type=std_logic lab=vvp}
C {lab_pin.sym} 120 -80 0 0 {name=l4 sig_type=std_logic lab=vss}
N 120 -290 120 -320 {lab=vvp}
N 120 -260 160 -260 {lab=vvp}
N 160 -260 160 -320 {lab=vvp}
N 120 -320 160 -320 {lab=vvp}
N 120 -110 120 -80 {lab=vss}
N 120 -140 160 -140 {lab=vss}
N 160 -140 160 -80 {lab=vss}
N 120 -80 160 -80 {lab=vss}
N 120 -230 120 -170 {lab=a1_n}
N 80 -260 80 -140 {lab=a1}
N -200 -200 80 -200 {lab=a1}
N 120 -200 650 -200 {lab=a1_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 140 0 0 {name=Minv0_p l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 260 0 0 {name=Minv0_n l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 80 0 0 {name=l5 sig_type=std_logic lab=vvp}
C {lab_pin.sym} 120 320 0 0 {name=l6 sig_type=std_logic lab=vss}
N 120 110 120 80 {lab=vvp}
N 120 140 160 140 {lab=vvp}
N 160 140 160 80 {lab=vvp}
N 120 80 160 80 {lab=vvp}
N 120 290 120 320 {lab=vss}
N 120 260 160 260 {lab=vss}
N 160 260 160 320 {lab=vss}
N 120 320 160 320 {lab=vss}
N 120 170 120 230 {lab=a0_n}
N 80 140 80 260 {lab=a0}
N -200 200 80 200 {lab=a0}
N 120 200 750 200 {lab=a0_n}
T {Each inverter drives two NAND2 gates.
PMOS twice the NMOS for an even edge.} 200 -290 0 0 0.2 0.2 {}
C {lab_wire.sym} 400 -200 0 0 {name=l7 sig_type=std_logic lab=a1_n}
C {lab_wire.sym} 400 200 0 0 {name=l8 sig_type=std_logic lab=a0_n}
N 0 -200 0 -340 {lab=a1}
N 0 -340 600 -340 {lab=a1}
N 0 200 0 380 {lab=a0}
N 0 380 700 380 {lab=a0}
N 600 -340 600 280 {lab=a1}
N 650 -320 650 -120 {lab=a1_n}
N 700 -80 700 380 {lab=a0}
N 750 -280 750 200 {lab=a0_n}
C {sram_predecode_nand.sym} 1000 -300 0 0 {name=xnand0}
C {sram_predecode_nand.sym} 1000 -100 0 0 {name=xnand1}
C {sram_predecode_nand.sym} 1000 100 0 0 {name=xnand2}
C {sram_predecode_nand.sym} 1000 300 0 0 {name=xnand3}
N 650 -320 940 -320 {lab=a1_n}
N 750 -280 940 -280 {lab=a0_n}
N 650 -120 940 -120 {lab=a1_n}
N 700 -80 940 -80 {lab=a0}
N 600 80 940 80 {lab=a1}
N 750 120 940 120 {lab=a0_n}
N 600 280 940 280 {lab=a1}
N 700 320 940 320 {lab=a0}
N 1060 -300 1200 -300 {lab=p0_n}
N 1060 -100 1200 -100 {lab=p1_n}
N 1060 100 1200 100 {lab=p2_n}
N 1060 300 1200 300 {lab=p3_n}
C {lab_pin.sym} 1000 -350 0 1 {name=l9 sig_type=std_logic lab=vvp}
C {lab_pin.sym} 1000 -250 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 -150 0 1 {name=l11 sig_type=std_logic lab=vvp}
C {lab_pin.sym} 1000 -50 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 50 0 1 {name=l13 sig_type=std_logic lab=vvp}
C {lab_pin.sym} 1000 150 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 250 0 1 {name=l15 sig_type=std_logic lab=vvp}
C {lab_pin.sym} 1000 350 0 1 {name=l16 sig_type=std_logic lab=vss}

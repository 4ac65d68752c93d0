v {xschem version=3.4.7 file_version=1.2
* =============================================================================
* sram_out_latch.sch: read data latch, NAND3 and NAND2 cross-coupled
* =============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=q_n}
C {ipin.sym} -300 360 0 0 {name=p2 lab=qb_n}
C {ipin.sym} -300 100 0 0 {name=p3 lab=rst_n}
C {opin.sym} 1200 -120 0 0 {name=p4 lab=dq}
C {iopin.sym} -300 -300 0 1 {name=p5 lab=vvp}
C {iopin.sym} -300 300 0 1 {name=p6 lab=vss}
N -300 -300 950 -300 {lab=vvp}
N -300 300 950 300 {lab=vss}
T {dq is set when qb_n falls (blb lower, so the bl side of the cell holds 1),
and cleared when q_n falls or rst_n is low.} -300 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=Mclear_up_sense l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=Mclear_up_reset l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=Mclear_up_loop l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -230 20 -300 {lab=vvp}
N 20 -200 50 -200 {lab=vvp}
N 50 -200 50 -300 {lab=vvp}
N 220 -230 220 -300 {lab=vvp}
N 220 -200 250 -200 {lab=vvp}
N 250 -200 250 -300 {lab=vvp}
N 420 -230 420 -300 {lab=vvp}
N 420 -200 450 -200 {lab=vvp}
N 450 -200 450 -300 {lab=vvp}
N 20 -170 20 -120 {lab=dq_n}
N 220 -170 220 -120 {lab=dq_n}
N 420 -170 420 -30 {lab=dq_n}
N 20 -120 420 -120 {lab=dq_n}
C {lab_wire.sym} 300 -120 0 0 {name=l1 sig_type=std_logic lab=dq_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=Mclear_down_sense l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=Mclear_down_reset l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=Mclear_down_loop l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 420 50 0 1 {name=l2 sig_type=std_logic lab=clear_upper}
C {lab_wire.sym} 420 150 0 1 {name=l3 sig_type=std_logic lab=clear_lower}
N 420 30 420 70 {lab=clear_upper}
N 420 130 420 170 {lab=clear_lower}
N 420 230 420 300 {lab=vss}
N 420 0 450 0 {lab=vss}
N 420 100 450 100 {lab=vss}
N 420 200 450 200 {lab=vss}
N 450 0 450 300 {lab=vss}
N -300 0 380 0 {lab=q_n}
N -100 0 -100 -200 {lab=q_n}
N -100 -200 -20 -200 {lab=q_n}
N -300 100 380 100 {lab=rst_n}
N 100 100 100 -200 {lab=rst_n}
N 100 -200 180 -200 {lab=rst_n}
T {Inner node, loaded by the set gate only.} -120 -260 0 0 0.2 0.2 {}
T {Three in series, wider than
the inner node pull-ups.} 470 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -200 0 0 {name=Mset_up_sense l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=Mset_up_loop l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 720 -230 720 -300 {lab=vvp}
N 720 -200 750 -200 {lab=vvp}
N 750 -200 750 -300 {lab=vvp}
N 920 -230 920 -300 {lab=vvp}
N 920 -200 950 -200 {lab=vvp}
N 950 -200 950 -300 {lab=vvp}
N 720 -170 720 -120 {lab=dq}
N 920 -170 920 -30 {lab=dq}
N 720 -120 920 -120 {lab=dq}
N 920 -120 1200 -120 {lab=dq}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=Mset_down_sense l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=Mset_down_loop l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 920 50 0 1 {name=l4 sig_type=std_logic lab=set_stack}
N 920 30 920 70 {lab=set_stack}
N 920 130 920 300 {lab=vss}
N 920 0 950 0 {lab=vss}
N 920 100 950 100 {lab=vss}
N 950 0 950 300 {lab=vss}
N 420 -120 600 -120 {lab=dq_n}
N 600 -250 600 100 {lab=dq_n}
N 600 -250 860 -250 {lab=dq_n}
N 860 -250 860 -200 {lab=dq_n}
N 860 -200 880 -200 {lab=dq_n}
N 600 100 880 100 {lab=dq_n}
N -300 360 640 360 {lab=qb_n}
N 640 360 640 -200 {lab=qb_n}
N 640 -200 680 -200 {lab=qb_n}
N 640 0 880 0 {lab=qb_n}
N 1000 -120 1000 420 {lab=dq}
N 1000 420 340 420 {lab=dq}
N 340 420 340 -200 {lab=dq}
N 340 -200 380 -200 {lab=dq}
N 340 200 380 200 {lab=dq}
T {Sense devices the same size as on the clear side,
so q_n and qb_n load the sense amp equally.} 640 -400 0 0 0.2 0.2 {}
T {Loop PMOS holds dq high against the dout stage load once set.
Lower NMOS wider to offset the narrow sense device.} 980 -20 0 0 0.2 0.2 {}

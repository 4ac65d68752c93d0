v {xschem version=3.4.7 file_version=1.2
* =============================================================================
* sram_sense_amp.sch: latch-type sense amplifier with output buffers
* =============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 450 0 0 {name=p1 lab=bl}
C {ipin.sym} -600 180 0 0 {name=p2 lab=blb}
C {ipin.sym} -600 -200 0 0 {name=p3 lab=sae}
C {opin.sym} 1200 -100 0 0 {name=p4 lab=q_n}
C {opin.sym} 1200 250 0 0 {name=p5 lab=qb_n}
C {iopin.sym} -600 -300 0 1 {name=p6 lab=vvp}
C {iopin.sym} -600 400 0 1 {name=p7 lab=vss}
N -600 -300 300 -300 {lab=vvp}
N -600 400 60 400 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -60 0 0 {name=Mhold_left l=0.26u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 60 0 0 {name=Mlatch_left l=0.4u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -60 0 1 {name=Mhold_right l=0.26u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 60 0 1 {name=Mlatch_right l=0.4u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 180 0 0 {name=Minput_left l=0.26u w=4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 180 0 1 {name=Minput_right l=0.26u w=4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 300 0 0 {name=Mtail l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} -80 -20 0 0 {name=l1 sig_type=std_logic lab=sense_q}
C {lab_wire.sym} 80 -20 0 1 {name=l2 sig_type=std_logic lab=sense_qb}
C {lab_wire.sym} -80 120 0 0 {name=l3 sig_type=std_logic lab=fall_q}
C {lab_wire.sym} 80 120 0 1 {name=l4 sig_type=std_logic lab=fall_qb}
C {lab_wire.sym} 40 240 0 1 {name=l5 sig_type=std_logic lab=tail}
N -80 -90 -80 -300 {lab=vvp}
N -80 -60 -50 -60 {lab=vvp}
N -50 -60 -50 -300 {lab=vvp}
N -80 -30 -80 30 {lab=sense_q}
N -120 -60 -120 60 {lab=sense_qb}
N 80 -90 80 -300 {lab=vvp}
N 80 -60 50 -60 {lab=vvp}
N 50 -60 50 -300 {lab=vvp}
N 80 -30 80 30 {lab=sense_qb}
N 120 -60 120 60 {lab=sense_q}
N -80 10 120 10 {lab=sense_q}
N 80 -10 -120 -10 {lab=sense_qb}
N -80 90 -80 150 {lab=fall_q}
N 80 90 80 150 {lab=fall_qb}
N -80 60 -50 60 {lab=vss}
N -50 60 -50 400 {lab=vss}
N -80 180 -50 180 {lab=vss}
N 80 60 50 60 {lab=vss}
N 50 60 50 400 {lab=vss}
N 80 180 50 180 {lab=vss}
N -80 210 -80 240 {lab=tail}
N 80 210 80 240 {lab=tail}
N -80 240 80 240 {lab=tail}
N 0 270 0 240 {lab=tail}
N 0 330 0 400 {lab=vss}
N 0 300 50 300 {lab=vss}
N -600 180 -120 180 {lab=blb}
N -600 450 160 450 {lab=bl}
N 160 450 160 180 {lab=bl}
N 160 180 120 180 {lab=bl}
T {Latch pair long and wide, as its threshold
mismatch reaches the input doubled.} -560 20 0 0 0.2 0.2 {}
T {Hold pair long, as its mismatch
reaches the input halved.} 130 -150 0 0 0.2 0.2 {}
T {Input pair of eight fingers, half the bitline load of sixteen
for the same offset, as the latch pair sets it.} 180 170 0 0 0.2 0.2 {}
T {Two fingers, a moderate tail so the pair
integrates before the latch turns on.} 80 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -60 0 0 {name=Mreset_q l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -60 0 1 {name=Mreset_qb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 100 0 0 {name=Mreset_fall_q l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 100 0 1 {name=Mreset_fall_qb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 70 0 0 {name=l6 sig_type=std_logic lab=vvp}
C {lab_pin.sym} -250 100 0 1 {name=l7 sig_type=std_logic lab=vvp}
C {lab_pin.sym} 280 70 0 1 {name=l8 sig_type=std_logic lab=vvp}
C {lab_pin.sym} 250 100 0 0 {name=l9 sig_type=std_logic lab=vvp}
N -280 -90 -280 -300 {lab=vvp}
N -280 -60 -250 -60 {lab=vvp}
N -250 -60 -250 -300 {lab=vvp}
N -280 -30 -280 20 {lab=sense_q}
N -280 20 -80 20 {lab=sense_q}
N -280 100 -250 100 {lab=vvp}
N -280 130 -80 130 {lab=fall_q}
N 280 -90 280 -300 {lab=vvp}
N 280 -60 250 -60 {lab=vvp}
N 250 -60 250 -300 {lab=vvp}
N 280 -30 280 20 {lab=sense_qb}
N 280 20 80 20 {lab=sense_qb}
N 280 100 250 100 {lab=vvp}
N 280 130 80 130 {lab=fall_qb}
N -600 -200 400 -200 {lab=sae}
N -400 -200 -400 300 {lab=sae}
N -400 -60 -320 -60 {lab=sae}
N -400 100 -320 100 {lab=sae}
N -400 300 -40 300 {lab=sae}
N 400 -200 400 100 {lab=sae}
N 400 -60 320 -60 {lab=sae}
N 400 100 320 100 {lab=sae}
T {Resets the latch node within the precharge phase.} -560 -100 0 0 0.2 0.2 {}
T {Clears the inner node so no charge
of the last read is left.} -560 150 0 0 0.2 0.2 {}
N 120 -40 680 -40 {lab=sense_q}
N 280 20 600 20 {lab=sense_qb}
N 600 20 600 250 {lab=sense_qb}
N 600 250 680 250 {lab=sense_qb}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -160 0 0 {name=Mfirst_up_q l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -40 0 0 {name=Mfirst_down_q l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -160 0 0 {name=Mout_up_q l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -40 0 0 {name=Mout_down_q l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -220 0 0 {name=l10 sig_type=std_logic lab=vvp}
C {lab_pin.sym} 720 20 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 -220 0 0 {name=l12 sig_type=std_logic lab=vvp}
C {lab_pin.sym} 1020 20 0 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_wire.sym} 850 -100 0 0 {name=l14 sig_type=std_logic lab=buffer_q}
N 720 -190 720 -220 {lab=vvp}
N 720 -160 750 -160 {lab=vvp}
N 750 -160 750 -220 {lab=vvp}
N 720 -220 750 -220 {lab=vvp}
N 720 -130 720 -70 {lab=buffer_q}
N 680 -160 680 -40 {lab=sense_q}
N 720 -10 720 20 {lab=vss}
N 720 -40 750 -40 {lab=vss}
N 750 -40 750 20 {lab=vss}
N 720 20 750 20 {lab=vss}
N 720 -100 980 -100 {lab=buffer_q}
N 1020 -190 1020 -220 {lab=vvp}
N 1020 -160 1050 -160 {lab=vvp}
N 1050 -160 1050 -220 {lab=vvp}
N 1020 -220 1050 -220 {lab=vvp}
N 1020 -130 1020 -70 {lab=q_n}
N 980 -160 980 -40 {lab=buffer_q}
N 1020 -10 1020 20 {lab=vss}
N 1020 -40 1050 -40 {lab=vss}
N 1050 -40 1050 20 {lab=vss}
N 1020 20 1050 20 {lab=vss}
N 1020 -100 1200 -100 {lab=q_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 190 0 0 {name=Mfirst_up_qb l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 310 0 0 {name=Mfirst_down_qb l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 190 0 0 {name=Mout_up_qb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 310 0 0 {name=Mout_down_qb l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 130 0 0 {name=l15 sig_type=std_logic lab=vvp}
C {lab_pin.sym} 720 370 0 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 130 0 0 {name=l17 sig_type=std_logic lab=vvp}
C {lab_pin.sym} 1020 370 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_wire.sym} 850 250 0 0 {name=l19 sig_type=std_logic lab=buffer_qb}
N 720 160 720 130 {lab=vvp}
N 720 190 750 190 {lab=vvp}
N 750 190 750 130 {lab=vvp}
N 720 130 750 130 {lab=vvp}
N 720 220 720 280 {lab=buffer_qb}
N 680 190 680 310 {lab=sense_qb}
N 720 340 720 370 {lab=vss}
N 720 310 750 310 {lab=vss}
N 750 310 750 370 {lab=vss}
N 720 370 750 370 {lab=vss}
N 720 250 980 250 {lab=buffer_qb}
N 1020 160 1020 130 {lab=vvp}
N 1020 190 1050 190 {lab=vvp}
N 1050 190 1050 130 {lab=vvp}
N 1020 130 1050 130 {lab=vvp}
N 1020 220 1020 280 {lab=qb_n}
N 980 190 980 310 {lab=buffer_qb}
N 1020 340 1020 370 {lab=vss}
N 1020 310 1050 310 {lab=vss}
N 1050 310 1050 370 {lab=vss}
N 1020 370 1050 370 {lab=vss}
N 1020 250 1200 250 {lab=qb_n}
T {First stages: equal loads on both latch nodes, whatever
the output latch holds, skewed to trip early.} 680 -300 0 0 0.2 0.2 {}
T {Output stages: strong pull-down,
as only the falling edge is timed.} 1060 -20 0 0 0.2 0.2 {}

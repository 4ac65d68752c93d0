v {xschem version=3.4.7 file_version=1.2
* =============================================================================
* sram_se_delay.sch: sense-enable delay with four trim taps
* =============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -100 0 0 0 {name=p1 lab=se_go}
C {ipin.sym} -400 700 0 0 {name=p2 lab=trim1}
C {ipin.sym} -400 880 0 0 {name=p3 lab=trim0}
C {opin.sym} 2500 250 0 0 {name=p4 lab=sae}
C {iopin.sym} -100 -200 0 1 {name=p5 lab=vvp}
C {iopin.sym} -100 -240 0 1 {name=p6 lab=vss}
C {lab_pin.sym} -50 -200 0 1 {name=l1 sig_type=std_logic lab=vvp}
C {lab_pin.sym} -50 -240 0 1 {name=l2 sig_type=std_logic lab=vss}
N -100 -200 -50 -200 {lab=vvp}
N -100 -240 -50 -240 {lab=vss}
T {Delay chain} 140 -150 0 0 0.3 0.3 {}
C {sram_se_delay_stage.sym} 200 0 0 0 {name=xstage1}
C {sram_se_delay_stage.sym} 400 0 0 0 {name=xstage2}
C {sram_se_delay_stage.sym} 600 0 0 0 {name=xstage3}
C {sram_se_delay_stage.sym} 800 0 0 0 {name=xstage4}
C {sram_se_delay_stage.sym} 1000 0 0 0 {name=xstage5}
C {sram_se_delay_stage.sym} 1200 0 0 0 {name=xstage6}
C {sram_se_delay_stage.sym} 1400 0 0 0 {name=xstage7}
C {sram_se_delay_stage.sym} 1600 0 0 0 {name=xstage8}
C {lab_pin.sym} 200 -50 0 1 {name=l3 sig_type=std_logic lab=vvp}
C {lab_pin.sym} 200 50 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 -50 0 1 {name=l5 sig_type=std_logic lab=vvp}
C {lab_pin.sym} 400 50 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 -50 0 1 {name=l7 sig_type=std_logic lab=vvp}
C {lab_pin.sym} 600 50 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 -50 0 1 {name=l9 sig_type=std_logic lab=vvp}
C {lab_pin.sym} 800 50 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 -50 0 1 {name=l11 sig_type=std_logic lab=vvp}
C {lab_pin.sym} 1000 50 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 -50 0 1 {name=l13 sig_type=std_logic lab=vvp}
C {lab_pin.sym} 1200 50 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 -50 0 1 {name=l15 sig_type=std_logic lab=vvp}
C {lab_pin.sym} 1400 50 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1600 -50 0 1 {name=l17 sig_type=std_logic lab=vvp}
C {lab_pin.sym} 1600 50 0 1 {name=l18 sig_type=std_logic lab=vss}
N -100 0 140 0 {lab=se_go}
N 260 0 340 0 {lab=d1}
N 460 0 540 0 {lab=t2}
N 660 0 740 0 {lab=d3}
N 860 0 940 0 {lab=t4}
N 1060 0 1140 0 {lab=d5}
N 1260 0 1340 0 {lab=t6}
N 1460 0 1540 0 {lab=d7}
N 1660 0 1700 0 {lab=t8}
C {lab_wire.sym} 300 0 0 0 {name=l19 sig_type=std_logic lab=d1}
C {lab_wire.sym} 520 0 0 0 {name=l20 sig_type=std_logic lab=t2}
C {lab_wire.sym} 700 0 0 0 {name=l21 sig_type=std_logic lab=d3}
C {lab_wire.sym} 920 0 0 0 {name=l22 sig_type=std_logic lab=t4}
C {lab_wire.sym} 1100 0 0 0 {name=l23 sig_type=std_logic lab=d5}
C {lab_wire.sym} 1320 0 0 0 {name=l24 sig_type=std_logic lab=t6}
C {lab_wire.sym} 1500 0 0 0 {name=l25 sig_type=std_logic lab=d7}
C {lab_wire.sym} 1700 0 0 0 {name=l26 sig_type=std_logic lab=t8}
T {Tap select} 440 200 0 0 0.3 0.3 {}
N 500 0 500 350 {lab=t2}
N 900 0 900 350 {lab=t4}
N 1300 0 1300 350 {lab=t6}
N 1700 0 1700 350 {lab=t8}
C {sram_se_delay_pass.sym} 560 350 0 0 {name=xpass0}
C {sram_se_delay_pass.sym} 960 350 0 0 {name=xpass1}
C {sram_se_delay_pass.sym} 1360 350 0 0 {name=xpass2}
C {sram_se_delay_pass.sym} 1760 350 0 0 {name=xpass3}
C {lab_pin.sym} 540 300 0 0 {name=l27 sig_type=std_logic lab=vvp}
C {lab_pin.sym} 580 300 0 1 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 300 0 0 {name=l29 sig_type=std_logic lab=vvp}
C {lab_pin.sym} 980 300 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 300 0 0 {name=l31 sig_type=std_logic lab=vvp}
C {lab_pin.sym} 1380 300 0 1 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1740 300 0 0 {name=l33 sig_type=std_logic lab=vvp}
C {lab_pin.sym} 1780 300 0 1 {name=l34 sig_type=std_logic lab=vss}
N 620 350 620 250 {lab=mo}
N 1020 350 1020 250 {lab=mo}
N 1420 350 1420 250 {lab=mo}
N 1820 350 1820 250 {lab=mo}
N 620 250 1980 250 {lab=mo}
C {lab_wire.sym} 1900 250 0 0 {name=l35 sig_type=std_logic lab=mo}
C {sram_se_delay_select.sym} 560 550 0 0 {name=xselect0}
C {sram_se_delay_select.sym} 960 550 0 0 {name=xselect1}
C {sram_se_delay_select.sym} 1360 550 0 0 {name=xselect2}
C {sram_se_delay_select.sym} 1760 550 0 0 {name=xselect3}
N 540 500 540 400 {lab=select0}
N 580 500 580 400 {lab=select0_n}
N 940 500 940 400 {lab=select1}
N 980 500 980 400 {lab=select1_n}
N 1340 500 1340 400 {lab=select2}
N 1380 500 1380 400 {lab=select2_n}
N 1740 500 1740 400 {lab=select3}
N 1780 500 1780 400 {lab=select3_n}
C {lab_wire.sym} 540 450 0 0 {name=l36 sig_type=std_logic lab=select0}
C {lab_wire.sym} 580 450 0 1 {name=l37 sig_type=std_logic lab=select0_n}
C {lab_wire.sym} 940 450 0 0 {name=l38 sig_type=std_logic lab=select1}
C {lab_wire.sym} 980 450 0 1 {name=l39 sig_type=std_logic lab=select1_n}
C {lab_wire.sym} 1340 450 0 0 {name=l40 sig_type=std_logic lab=select2}
C {lab_wire.sym} 1380 450 0 1 {name=l41 sig_type=std_logic lab=select2_n}
C {lab_wire.sym} 1740 450 0 0 {name=l42 sig_type=std_logic lab=select3}
C {lab_wire.sym} 1780 450 0 1 {name=l43 sig_type=std_logic lab=select3_n}
C {lab_pin.sym} 500 540 0 0 {name=l44 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 500 560 0 0 {name=l45 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 900 540 0 0 {name=l46 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 900 560 0 0 {name=l47 sig_type=std_logic lab=trim0_n}
C {lab_pin.sym} 1300 540 0 0 {name=l48 sig_type=std_logic lab=trim1_n}
C {lab_pin.sym} 1300 560 0 0 {name=l49 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 1700 540 0 0 {name=l50 sig_type=std_logic lab=trim1_n}
C {lab_pin.sym} 1700 560 0 0 {name=l51 sig_type=std_logic lab=trim0_n}
C {lab_pin.sym} 540 600 0 0 {name=l52 sig_type=std_logic lab=vvp}
C {lab_pin.sym} 580 600 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 600 0 0 {name=l54 sig_type=std_logic lab=vvp}
C {lab_pin.sym} 980 600 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 600 0 0 {name=l56 sig_type=std_logic lab=vvp}
C {lab_pin.sym} 1380 600 0 1 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1740 600 0 0 {name=l58 sig_type=std_logic lab=vvp}
C {lab_pin.sym} 1780 600 0 1 {name=l59 sig_type=std_logic lab=vss}
T {Trim inverters} -300 540 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 640 0 0 {name=Mtrim1_inv_p l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 760 0 0 {name=Mtrim1_inv_n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 580 0 0 {name=l60 sig_type=std_logic lab=vvp}
C {lab_pin.sym} -180 820 0 0 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} -100 700 0 1 {name=l62 sig_type=std_logic lab=trim1_n}
N -180 610 -180 580 {lab=vvp}
N -180 640 -150 640 {lab=vvp}
N -150 640 -150 580 {lab=vvp}
N -180 580 -150 580 {lab=vvp}
N -180 790 -180 820 {lab=vss}
N -180 760 -150 760 {lab=vss}
N -150 760 -150 820 {lab=vss}
N -180 820 -150 820 {lab=vss}
N -180 670 -180 730 {lab=trim1_n}
N -220 640 -220 760 {lab=trim1}
N -400 700 -220 700 {lab=trim1}
N -180 700 -100 700 {lab=trim1_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 640 0 0 {name=Mtrim0_inv_p l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 760 0 0 {name=Mtrim0_inv_n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 580 0 0 {name=l63 sig_type=std_logic lab=vvp}
C {lab_pin.sym} 120 820 0 0 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 700 0 1 {name=l65 sig_type=std_logic lab=trim0_n}
N 120 610 120 580 {lab=vvp}
N 120 640 150 640 {lab=vvp}
N 150 640 150 580 {lab=vvp}
N 120 580 150 580 {lab=vvp}
N 120 790 120 820 {lab=vss}
N 120 760 150 760 {lab=vss}
N 150 760 150 820 {lab=vss}
N 120 820 150 820 {lab=vss}
N 120 670 120 730 {lab=trim0_n}
N 80 640 80 760 {lab=trim0}
N -400 880 40 880 {lab=trim0}
N 40 880 40 700 {lab=trim0}
N 40 700 80 700 {lab=trim0}
N 120 700 200 700 {lab=trim0_n}
T {Static select, size does not matter.} -300 900 0 0 0.2 0.2 {}
T {Output driver} 1980 100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 190 0 0 {name=Mbuffer_p l=0.13u w=2.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 310 0 0 {name=Mbuffer_n l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 130 0 0 {name=l66 sig_type=std_logic lab=vvp}
C {lab_pin.sym} 2020 370 0 0 {name=l67 sig_type=std_logic lab=vss}
N 2020 160 2020 130 {lab=vvp}
N 2020 190 2050 190 {lab=vvp}
N 2050 190 2050 130 {lab=vvp}
N 2020 130 2050 130 {lab=vvp}
N 2020 340 2020 370 {lab=vss}
N 2020 310 2050 310 {lab=vss}
N 2050 310 2050 370 {lab=vss}
N 2020 370 2050 370 {lab=vss}
N 2020 220 2020 280 {lab=sae_n}
N 1980 190 1980 310 {lab=mo}
N 2020 250 2280 250 {lab=sae_n}
C {lab_wire.sym} 2150 250 0 0 {name=l68 sig_type=std_logic lab=sae_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 190 0 0 {name=Mdrive_p l=0.13u w=6.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 310 0 0 {name=Mdrive_n l=0.13u w=3.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 130 0 0 {name=l69 sig_type=std_logic lab=vvp}
C {lab_pin.sym} 2320 370 0 0 {name=l70 sig_type=std_logic lab=vss}
N 2320 160 2320 130 {lab=vvp}
N 2320 190 2350 190 {lab=vvp}
N 2350 190 2350 130 {lab=vvp}
N 2320 130 2350 130 {lab=vvp}
N 2320 340 2320 370 {lab=vss}
N 2320 310 2350 310 {lab=vss}
N 2350 310 2350 370 {lab=vss}
N 2320 370 2350 370 {lab=vss}
N 2320 220 2320 280 {lab=sae}
N 2280 190 2280 310 {lab=sae_n}
N 2320 250 2500 250 {lab=sae}
T {Buffer: fan-out of three into the output stage,
PMOS twice the NMOS for an even edge.} 1980 400 0 0 0.2 0.2 {}
T {Drive: the PMOS fires 16 sense-amp tails and the wire,
about 60 fF, in 0.04 ns at tt. The NMOS pulls
the tails low fast on reset.} 2280 400 0 0 0.2 0.2 {}

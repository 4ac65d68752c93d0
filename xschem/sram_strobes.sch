v {xschem version=3.4.7 file_version=1.2
* =============================================================================
* sram_strobes.sch: row, precharge, write and sense strobes
* =============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=row_go}
C {ipin.sym} -200 1880 0 0 {name=p2 lab=wr_go}
C {ipin.sym} -200 2480 0 0 {name=p3 lab=rd_go}
C {ipin.sym} -200 600 0 0 {name=p4 lab=sae}
C {opin.sym} 2400 1330 0 0 {name=p5 lab=pre_n}
C {opin.sym} 1500 -20 0 0 {name=p6 lab=row_en_n}
C {opin.sym} 700 1900 0 0 {name=p7 lab=we_p}
C {opin.sym} 700 2500 0 0 {name=p8 lab=se_go}
C {iopin.sym} -300 -200 0 1 {name=p9 lab=vvp}
C {iopin.sym} -300 260 0 1 {name=p10 lab=vss}
T {Row-enable delay} 40 -330 0 0 0.3 0.3 {}
T {Four stages set the row-enable lag past predecode.} 40 -280 0 0 0.2 0.2 {}
N -300 -200 1400 -200 {lab=vvp}
N -300 260 1400 260 {lab=vss}
C {sram_strobes_stage.sym} 100 0 0 0 {name=xrow1}
C {sram_strobes_stage.sym} 300 0 0 0 {name=xrow2}
C {sram_strobes_stage.sym} 500 0 0 0 {name=xrow3}
C {sram_strobes_stage.sym} 700 0 0 0 {name=xrow4}
N 100 -50 100 -200 {lab=vvp}
N 300 -50 300 -200 {lab=vvp}
N 500 -50 500 -200 {lab=vvp}
N 700 -50 700 -200 {lab=vvp}
N 100 50 100 260 {lab=vss}
N 300 50 300 260 {lab=vss}
N 500 50 500 260 {lab=vss}
N 700 50 700 260 {lab=vss}
N -200 0 40 0 {lab=row_go}
N 160 0 240 0 {lab=c1}
N 360 0 440 0 {lab=c2}
N 560 0 640 0 {lab=c3}
N 760 0 1040 0 {lab=row_d}
C {lab_wire.sym} 200 0 0 0 {name=l1 sig_type=std_logic lab=c1}
C {lab_wire.sym} 400 0 0 0 {name=l2 sig_type=std_logic lab=c2}
C {lab_wire.sym} 600 0 0 0 {name=l3 sig_type=std_logic lab=c3}
C {lab_wire.sym} 900 0 0 0 {name=l4 sig_type=std_logic lab=row_d}
T {Row-enable driver} 1040 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -100 0 0 {name=Mrow_drive_c l=0.13u w=2.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -100 0 0 {name=Mrow_drive_d l=0.13u w=2.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 40 0 0 {name=Mrow_drive_a l=0.13u w=2.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 140 0 0 {name=Mrow_drive_b l=0.13u w=2.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 140 0 0 {name=l5 sig_type=std_logic lab=sensed_n}
N 1040 -100 1040 40 {lab=row_d}
N 1040 -100 1080 -100 {lab=row_d}
N 1040 40 1280 40 {lab=row_d}
N 1200 140 1280 140 {lab=sensed_n}
N 1240 140 1240 -100 {lab=sensed_n}
N 1240 -100 1280 -100 {lab=sensed_n}
N 1120 -130 1120 -200 {lab=vvp}
N 1120 -100 1160 -100 {lab=vvp}
N 1160 -100 1160 -200 {lab=vvp}
N 1320 -130 1320 -200 {lab=vvp}
N 1320 -100 1360 -100 {lab=vvp}
N 1360 -100 1360 -200 {lab=vvp}
N 1120 -70 1120 -20 {lab=row_en_n}
N 1120 -20 1320 -20 {lab=row_en_n}
N 1320 -70 1320 10 {lab=row_en_n}
N 1320 -20 1500 -20 {lab=row_en_n}
N 1320 70 1320 110 {}
N 1320 170 1320 260 {lab=vss}
N 1320 40 1360 40 {lab=vss}
N 1320 140 1360 140 {lab=vss}
N 1360 40 1360 260 {lab=vss}
T {row_d ends every access at the falling clock edge.
sensed_n closes a read wordline as soon as sae has fired.} 1480 -170 0 0 0.2 0.2 {}
T {Series pair at twice the inverter width,
falls the enable fast into 16 NOR3 gates.} 1480 60 0 0 0.2 0.2 {}
T {Sensed flag} 240 310 0 0 0.3 0.3 {}
C {lab_pin.sym} -300 400 0 0 {name=l7 sig_type=std_logic lab=vvp}
C {lab_pin.sym} -300 900 0 0 {name=l8 sig_type=std_logic lab=vss}
N -300 400 1000 400 {lab=vvp}
N -300 900 1000 900 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 480 0 0 {name=Msensed_up_b l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 480 0 0 {name=Msensed_up_c l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=Msensed_up_a l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 720 0 0 {name=Msensed_set l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 720 0 0 {name=Msensed_keep l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 820 0 0 {name=Msensed_row l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 480 0 0 {name=l9 sig_type=std_logic lab=sensed}
C {lab_pin.sym} 540 720 0 0 {name=l10 sig_type=std_logic lab=sensed}
C {lab_pin.sym} 540 480 0 0 {name=l11 sig_type=std_logic lab=row_d}
C {lab_pin.sym} 540 820 0 0 {name=l12 sig_type=std_logic lab=row_d}
C {lab_wire.sym} 470 540 0 0 {name=l13 sig_type=std_logic lab=up_stack}
N -200 600 580 600 {lab=sae}
N 240 600 240 720 {lab=sae}
N 240 720 280 720 {lab=sae}
N 240 480 280 480 {lab=sensed}
N 540 720 580 720 {lab=sensed}
N 540 480 580 480 {lab=row_d}
N 540 820 580 820 {lab=row_d}
N 320 450 320 400 {lab=vvp}
N 320 480 350 480 {lab=vvp}
N 350 480 350 400 {lab=vvp}
N 620 450 620 400 {lab=vvp}
N 620 480 650 480 {lab=vvp}
N 620 600 650 600 {lab=vvp}
N 650 600 650 400 {lab=vvp}
N 320 510 320 540 {lab=up_stack}
N 620 510 620 570 {lab=up_stack}
N 320 540 620 540 {lab=up_stack}
N 620 630 620 690 {lab=sensed_n}
N 320 690 320 660 {lab=sensed_n}
N 320 660 620 660 {lab=sensed_n}
N 620 750 620 790 {}
N 320 750 320 900 {lab=vss}
N 320 720 350 720 {lab=vss}
N 350 720 350 900 {lab=vss}
N 620 850 620 900 {lab=vss}
N 620 720 650 720 {lab=vss}
N 620 820 650 820 {lab=vss}
N 650 720 650 900 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 540 0 0 {name=Msensed_inv_p l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 760 0 0 {name=Msensed_inv_n l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 740 660 0 0 {name=l15 sig_type=std_logic lab=sensed_n}
C {lab_pin.sym} 1040 650 0 1 {name=l16 sig_type=std_logic lab=sensed}
N 620 660 840 660 {lab=sensed_n}
N 840 540 840 760 {lab=sensed_n}
N 840 540 880 540 {lab=sensed_n}
N 840 760 880 760 {lab=sensed_n}
N 920 510 920 400 {lab=vvp}
N 920 540 950 540 {lab=vvp}
N 950 540 950 400 {lab=vvp}
N 920 570 920 730 {lab=sensed}
N 920 650 1040 650 {lab=sensed}
N 920 790 920 900 {lab=vss}
N 920 760 950 760 {lab=vss}
N 950 760 950 900 {lab=vss}
T {PMOS twice the NMOS for an even edge. The flag clears
only when the row enable falls, through the parallel
pair below the series device.} 1100 440 0 0 0.2 0.2 {}
T {Minimum NMOS. sae sets the flag of a read, and the
series pair holds it while the row enable is on.
The inverter feeds the flag back at minimum load.} 1100 720 0 0 0.2 0.2 {}
T {Precharge hold-off} 40 970 0 0 0.3 0.3 {}
T {Six stages hold precharge off until the wordline is low. The last two stand for the drawn wordline's wiring, 19 fF a line.} 40 1020 0 0 0.2 0.2 {}
C {lab_pin.sym} -300 1100 0 0 {name=l17 sig_type=std_logic lab=vvp}
C {lab_pin.sym} -300 1560 0 0 {name=l18 sig_type=std_logic lab=vss}
N -300 1100 2300 1100 {lab=vvp}
N -300 1560 2300 1560 {lab=vss}
C {lab_pin.sym} -100 1300 0 0 {name=l19 sig_type=std_logic lab=row_d}
N -100 1300 40 1300 {lab=row_d}
C {sram_strobes_stage.sym} 100 1300 0 0 {name=xlate1}
C {sram_strobes_stage.sym} 300 1300 0 0 {name=xlate2}
C {sram_strobes_stage.sym} 500 1300 0 0 {name=xlate3}
C {sram_strobes_stage.sym} 700 1300 0 0 {name=xlate4}
C {sram_strobes_stage.sym} 900 1300 0 0 {name=xlate5}
C {sram_strobes_stage.sym} 1100 1300 0 0 {name=xlate6}
C {sram_strobes_stage.sym} 1300 1300 0 0 {name=xlate7}
C {sram_strobes_stage.sym} 1500 1300 0 0 {name=xlate8}
N 100 1250 100 1100 {lab=vvp}
N 100 1350 100 1560 {lab=vss}
N 300 1250 300 1100 {lab=vvp}
N 300 1350 300 1560 {lab=vss}
N 500 1250 500 1100 {lab=vvp}
N 500 1350 500 1560 {lab=vss}
N 700 1250 700 1100 {lab=vvp}
N 700 1350 700 1560 {lab=vss}
N 900 1250 900 1100 {lab=vvp}
N 900 1350 900 1560 {lab=vss}
N 1100 1250 1100 1100 {lab=vvp}
N 1100 1350 1100 1560 {lab=vss}
N 1300 1250 1300 1100 {lab=vvp}
N 1300 1350 1300 1560 {lab=vss}
N 1500 1250 1500 1100 {lab=vvp}
N 1500 1350 1500 1560 {lab=vss}
N 160 1300 240 1300 {lab=e1}
N 360 1300 440 1300 {lab=e2}
N 560 1300 640 1300 {lab=e3}
N 760 1300 840 1300 {lab=e4}
N 960 1300 1040 1300 {lab=e5}
N 1160 1300 1240 1300 {lab=e6}
N 1360 1300 1440 1300 {lab=e7}
C {lab_wire.sym} 200 1300 0 0 {name=l20 sig_type=std_logic lab=e1}
C {lab_wire.sym} 400 1300 0 0 {name=l21 sig_type=std_logic lab=e2}
C {lab_wire.sym} 600 1300 0 0 {name=l22 sig_type=std_logic lab=e3}
C {lab_wire.sym} 800 1300 0 0 {name=l23 sig_type=std_logic lab=e4}
C {lab_wire.sym} 1000 1300 0 0 {name=l24 sig_type=std_logic lab=e5}
C {lab_wire.sym} 1200 1300 0 0 {name=l25 sig_type=std_logic lab=e6}
C {lab_wire.sym} 1400 1300 0 0 {name=l26 sig_type=std_logic lab=e7}
N 1560 1300 1840 1300 {lab=row_late}
C {lab_wire.sym} 1700 1300 0 0 {name=l27 sig_type=std_logic lab=row_late}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1160 0 0 {name=Mpre_or_a l=0.13u w=1.20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1260 0 0 {name=Mpre_or_b l=0.13u w=1.20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1420 0 0 {name=Mpre_or_c l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1420 0 0 {name=Mpre_or_d l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1160 0 0 {name=l28 sig_type=std_logic lab=row_go}
C {lab_pin.sym} 1640 1420 0 0 {name=l29 sig_type=std_logic lab=row_go}
C {lab_wire.sym} 2040 1340 0 0 {name=l31 sig_type=std_logic lab=pre_or}
N 1840 1160 1880 1160 {lab=row_go}
N 1640 1420 1680 1420 {lab=row_go}
N 1840 1260 1840 1420 {lab=row_late}
N 1840 1260 1880 1260 {lab=row_late}
N 1840 1420 1880 1420 {lab=row_late}
N 1920 1130 1920 1100 {lab=vvp}
N 1920 1160 1950 1160 {lab=vvp}
N 1920 1260 1950 1260 {lab=vvp}
N 1950 1260 1950 1100 {lab=vvp}
N 1920 1190 1920 1230 {}
N 1920 1290 1920 1390 {lab=pre_or}
N 1720 1390 1720 1340 {lab=pre_or}
N 1720 1340 1920 1340 {lab=pre_or}
N 1920 1340 2140 1340 {lab=pre_or}
N 1720 1450 1720 1560 {lab=vss}
N 1720 1420 1750 1420 {lab=vss}
N 1750 1420 1750 1560 {lab=vss}
N 1920 1450 1920 1560 {lab=vss}
N 1920 1420 1950 1420 {lab=vss}
N 1950 1420 1950 1560 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1240 0 0 {name=Mpre_drive_p l=0.13u w=3.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1420 0 0 {name=Mpre_drive_n l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2140 1240 2140 1420 {lab=pre_or}
N 2140 1240 2180 1240 {lab=pre_or}
N 2140 1420 2180 1420 {lab=pre_or}
N 2220 1210 2220 1100 {lab=vvp}
N 2220 1240 2250 1240 {lab=vvp}
N 2250 1240 2250 1100 {lab=vvp}
N 2220 1270 2220 1390 {lab=pre_n}
N 2220 1330 2400 1330 {lab=pre_n}
N 2220 1450 2220 1560 {lab=vss}
N 2220 1420 2250 1420 {lab=vss}
N 2250 1420 2250 1560 {lab=vss}
T {Series pull-ups at twice the width of the pair below.
row_go turns precharge off at once on its rise, and
the late copy keeps it off past the wordline fall.} 1640 1590 0 0 0.2 0.2 {}
T {3 um PMOS for a fast rise into 16 precharge gates,
about 40 fF. The weaker NMOS lets precharge turn
on only after the wordline has fallen.} 2180 1590 0 0 0.2 0.2 {}
T {Write launch} 40 1680 0 0 0.3 0.3 {}
C {lab_pin.sym} -300 1760 0 0 {name=l32 sig_type=std_logic lab=vvp}
C {lab_pin.sym} -300 2040 0 0 {name=l33 sig_type=std_logic lab=vss}
N -300 1760 800 1760 {lab=vvp}
N -300 2040 800 2040 {lab=vss}
C {sram_strobes_nand.sym} 200 1900 0 0 {name=xwe_and}
C {lab_pin.sym} 60 1920 0 0 {name=l34 sig_type=std_logic lab=c2}
C {lab_wire.sym} 350 1900 0 0 {name=l35 sig_type=std_logic lab=we_nand}
N -200 1880 140 1880 {lab=wr_go}
N 60 1920 140 1920 {lab=c2}
N 200 1850 200 1760 {lab=vvp}
N 200 1950 200 2040 {lab=vss}
N 260 1900 440 1900 {lab=we_nand}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1840 0 0 {name=Mwe_drive_p l=0.13u w=2.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1960 0 0 {name=Mwe_drive_n l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 440 1840 440 1960 {lab=we_nand}
N 440 1840 480 1840 {lab=we_nand}
N 440 1960 480 1960 {lab=we_nand}
N 520 1810 520 1760 {lab=vvp}
N 520 1840 550 1840 {lab=vvp}
N 550 1840 550 1760 {lab=vvp}
N 520 1870 520 1930 {lab=we_p}
N 520 1900 700 1900 {lab=we_p}
N 520 1990 520 2040 {lab=vss}
N 520 1960 550 1960 {lab=vss}
N 550 1960 550 2040 {lab=vss}
T {Input b is tapped at c2, two stages into the row delay,
so the write waits for the registered data.} -200 2080 0 0 0.2 0.2 {}
T {The 1 um NMOS falls write enable fast, ahead of the wordline.
The 2 um PMOS drives 32 series gates of the write drivers,
about 45 fF.} 850 1840 0 0 0.2 0.2 {}
T {Sense launch} 40 2280 0 0 0.3 0.3 {}
C {lab_pin.sym} -300 2360 0 0 {name=l36 sig_type=std_logic lab=vvp}
C {lab_pin.sym} -300 2640 0 0 {name=l37 sig_type=std_logic lab=vss}
N -300 2360 800 2360 {lab=vvp}
N -300 2640 800 2640 {lab=vss}
C {sram_strobes_nand.sym} 200 2500 0 0 {name=xse_and}
C {lab_pin.sym} 60 2520 0 0 {name=l38 sig_type=std_logic lab=row_d}
C {lab_wire.sym} 350 2500 0 0 {name=l39 sig_type=std_logic lab=se_nand}
N -200 2480 140 2480 {lab=rd_go}
N 60 2520 140 2520 {lab=row_d}
N 200 2450 200 2360 {lab=vvp}
N 200 2550 200 2640 {lab=vss}
N 260 2500 440 2500 {lab=se_nand}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2440 0 0 {name=Mse_drive_p l=0.13u w=1.20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2560 0 0 {name=Mse_drive_n l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 440 2440 440 2560 {lab=se_nand}
N 440 2440 480 2440 {lab=se_nand}
N 440 2560 480 2560 {lab=se_nand}
N 520 2410 520 2360 {lab=vvp}
N 520 2440 550 2440 {lab=vvp}
N 550 2440 550 2360 {lab=vvp}
N 520 2470 520 2530 {lab=se_go}
N 520 2500 700 2500 {lab=se_go}
N 520 2590 520 2640 {lab=vss}
N 520 2560 550 2560 {lab=vss}
N 550 2560 550 2640 {lab=vss}
T {Input b is row_d, so the sense delay
is launched with the wordline.} -200 2680 0 0 0.2 0.2 {}
T {Drives the first stage of the sense delay,
PMOS twice the NMOS for an even edge.} 850 2440 0 0 0.2 0.2 {}

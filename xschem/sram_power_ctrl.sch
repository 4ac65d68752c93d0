v {xschem version=3.4.7 file_version=1.2
* =============================================================================
* sram_power_ctrl.sch: always-on power-down sequencer
* =============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=wake}
C {ipin.sym} -200 2300 0 0 {name=p2 lab=rst_n}
C {iopin.sym} 360 600 0 1 {name=p3 lab=vvp}
C {iopin.sym} 360 800 0 1 {name=p4 lab=vvc}
C {opin.sym} 2860 0 0 0 {name=p5 lab=hdr_n}
C {opin.sym} 240 680 0 0 {name=p6 lab=dis}
C {opin.sym} 1400 1490 0 0 {name=p7 lab=clamp_on}
C {opin.sym} 1900 1490 0 0 {name=p8 lab=hold}
C {opin.sym} 1400 3010 0 0 {name=p9 lab=rst_core_n}
C {opin.sym} 560 2860 0 0 {name=p10 lab=rst_data_n}
C {iopin.sym} -300 -200 0 1 {name=p11 lab=vdd}
C {iopin.sym} -300 240 0 1 {name=p12 lab=vss}
T {Entry delay} 40 -420 0 0 0.3 0.3 {}
T {The fall of wake is delayed by at least 2 ns at ff_hot, and its rise by about 1.4 ns at ss, 85 C.
Each 0.5 um by 0.5 um load is at 0 V gate bias in power-down, a PMOS on a node that is high
there and an NMOS on one that is low.} 40 -370 0 0 0.2 0.2 {}
N -300 -200 2800 -200 {lab=vdd}
N -300 240 2800 240 {lab=vss}
N -200 0 40 0 {lab=wake}
C {sram_power_ctrl_step_slow.sym} 100 0 0 0 {name=xentry1}
N 100 -50 100 -200 {lab=vdd}
N 100 50 100 240 {lab=vss}
N 160 0 340 0 {lab=entry_1}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -100 0 0 {name=Mentry1_load l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 230 0 230 -100 {lab=entry_1}
N 270 -130 270 -200 {lab=vdd}
N 270 -70 300 -70 {lab=vdd}
N 300 -70 300 -200 {lab=vdd}
N 270 -100 300 -100 {lab=vdd}
C {lab_wire.sym} 250 0 0 0 {name=l1 sig_type=std_logic lab=entry_1}
C {sram_power_ctrl_step_fast.sym} 400 0 0 0 {name=xentry2}
N 400 -50 400 -200 {lab=vdd}
N 400 50 400 240 {lab=vss}
N 460 0 640 0 {lab=entry_2}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 100 0 0 {name=Mentry2_load l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 530 0 530 100 {lab=entry_2}
N 570 130 570 240 {lab=vss}
N 570 70 600 70 {lab=vss}
N 600 70 600 240 {lab=vss}
N 570 100 600 100 {lab=vss}
C {lab_wire.sym} 550 0 0 0 {name=l2 sig_type=std_logic lab=entry_2}
C {sram_power_ctrl_step_slow.sym} 700 0 0 0 {name=xentry3}
N 700 -50 700 -200 {lab=vdd}
N 700 50 700 240 {lab=vss}
N 760 0 940 0 {lab=entry_3}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 -100 0 0 {name=Mentry3_load l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 830 0 830 -100 {lab=entry_3}
N 870 -130 870 -200 {lab=vdd}
N 870 -70 900 -70 {lab=vdd}
N 900 -70 900 -200 {lab=vdd}
N 870 -100 900 -100 {lab=vdd}
C {lab_wire.sym} 850 0 0 0 {name=l3 sig_type=std_logic lab=entry_3}
C {sram_power_ctrl_step_fast.sym} 1000 0 0 0 {name=xentry4}
N 1000 -50 1000 -200 {lab=vdd}
N 1000 50 1000 240 {lab=vss}
N 1060 0 1240 0 {lab=entry_4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 100 0 0 {name=Mentry4_load l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1130 0 1130 100 {lab=entry_4}
N 1170 130 1170 240 {lab=vss}
N 1170 70 1200 70 {lab=vss}
N 1200 70 1200 240 {lab=vss}
N 1170 100 1200 100 {lab=vss}
C {lab_wire.sym} 1150 0 0 0 {name=l4 sig_type=std_logic lab=entry_4}
C {sram_power_ctrl_step_slow.sym} 1300 0 0 0 {name=xentry5}
N 1300 -50 1300 -200 {lab=vdd}
N 1300 50 1300 240 {lab=vss}
N 1360 0 1540 0 {lab=entry_5}
C {sg13g2_pr/sg13_lv_pmos.sym} 1450 -100 0 0 {name=Mentry5_load l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1430 0 1430 -100 {lab=entry_5}
N 1470 -130 1470 -200 {lab=vdd}
N 1470 -70 1500 -70 {lab=vdd}
N 1500 -70 1500 -200 {lab=vdd}
N 1470 -100 1500 -100 {lab=vdd}
C {lab_wire.sym} 1450 0 0 0 {name=l5 sig_type=std_logic lab=entry_5}
C {sram_power_ctrl_step_fast.sym} 1600 0 0 0 {name=xentry6}
N 1600 -50 1600 -200 {lab=vdd}
N 1600 50 1600 240 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 100 0 0 {name=Mentry6_load l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1730 0 1730 100 {lab=wake_late}
N 1770 130 1770 240 {lab=vss}
N 1770 70 1800 70 {lab=vss}
N 1800 70 1800 240 {lab=vss}
N 1770 100 1800 100 {lab=vss}
C {lab_wire.sym} 1750 0 0 0 {name=l6 sig_type=std_logic lab=wake_late}
N 1660 0 2140 0 {lab=wake_late}
T {Header control} 1880 -420 0 0 0.3 0.3 {}
T {awake_n is high once wake and wake_late are both low.
Series pull-ups on in power-down, narrowest
pull-downs off. The awake PMOS is off in power-down
and long for leakage, and 1 um starts the hdr_n
fall within 0.3 ns of wake.} 1880 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -120 0 0 {name=Masleep_up_a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -20 0 0 {name=Masleep_up_b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 110 0 0 {name=Masleep_down_a l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 110 0 0 {name=Masleep_down_b l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 -120 0 0 {name=l7 sig_type=std_logic lab=wake}
C {lab_pin.sym} 1890 110 0 0 {name=l8 sig_type=std_logic lab=wake}
C {lab_wire.sym} 2290 50 0 0 {name=l9 sig_type=std_logic lab=awake_n}
N 2140 -120 2180 -120 {lab=wake}
N 1890 110 1930 110 {lab=wake}
N 2140 -20 2140 110 {lab=wake_late}
N 2140 -20 2180 -20 {lab=wake_late}
N 2140 110 2180 110 {lab=wake_late}
N 2220 -150 2220 -200 {lab=vdd}
N 2220 -120 2250 -120 {lab=vdd}
N 2220 -20 2250 -20 {lab=vdd}
N 2250 -20 2250 -200 {lab=vdd}
N 2220 -90 2220 -50 {}
N 2220 10 2220 80 {lab=awake_n}
N 1970 80 1970 50 {lab=awake_n}
N 1970 50 2220 50 {lab=awake_n}
N 1970 140 1970 240 {lab=vss}
N 1970 110 2000 110 {lab=vss}
N 2000 110 2000 240 {lab=vss}
N 2220 140 2220 240 {lab=vss}
N 2220 110 2250 110 {lab=vss}
N 2250 110 2250 240 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -60 0 0 {name=Mawake_up l=0.3u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 110 0 0 {name=Mawake_down l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 2540 0 0 0 {name=l10 sig_type=std_logic lab=awake}
N 2220 50 2340 50 {lab=awake_n}
N 2340 -60 2340 110 {lab=awake_n}
N 2340 -60 2380 -60 {lab=awake_n}
N 2340 110 2380 110 {lab=awake_n}
N 2420 -90 2420 -200 {lab=vdd}
N 2420 -60 2450 -60 {lab=vdd}
N 2450 -60 2450 -200 {lab=vdd}
N 2420 -30 2420 80 {lab=awake}
N 2420 140 2420 240 {lab=vss}
N 2420 110 2450 110 {lab=vss}
N 2450 110 2450 240 {lab=vss}
N 2420 0 2640 0 {lab=awake}
T {Header gate} 2640 -420 0 0 0.3 0.3 {}
T {2 um turns the ten header units off. 4 um sets
the hdr_n fall near 0.5 ns, and the inrush drops
vdd by under 20 mV through 1 ohm. The pull-down
is stacked for leakage in power-down.} 2640 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -60 0 0 {name=Mheader_off l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 60 0 0 {name=Mheader_on l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 160 0 0 {name=Mheader_on_foot l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2640 -60 2640 60 {lab=awake}
N 2640 60 2640 160 {lab=awake}
N 2640 -60 2680 -60 {lab=awake}
N 2640 60 2680 60 {lab=awake}
N 2640 160 2680 160 {lab=awake}
N 2720 -90 2720 -200 {lab=vdd}
N 2720 -60 2750 -60 {lab=vdd}
N 2750 -60 2750 -200 {lab=vdd}
N 2720 -30 2720 30 {lab=hdr_n}
N 2720 0 2860 0 {lab=hdr_n}
N 2720 90 2720 130 {}
N 2720 190 2720 240 {lab=vss}
N 2720 60 2750 60 {lab=vss}
N 2720 160 2750 160 {lab=vss}
N 2750 60 2750 240 {lab=vss}
T {Rail discharge} -40 380 0 0 0.3 0.3 {}
C {lab_pin.sym} -300 500 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -300 1000 0 0 {name=l12 sig_type=std_logic lab=vss}
N -300 500 2800 500 {lab=vdd}
N -300 1000 2800 1000 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 620 0 0 {name=Mdischarge_up l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 740 0 0 {name=Mdischarge_down l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 840 0 0 {name=Mdischarge_foot l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 680 0 0 {name=l13 sig_type=std_logic lab=awake}
N -40 680 40 680 {lab=awake}
N 40 620 40 740 {lab=awake}
N 40 740 40 840 {lab=awake}
N 40 620 80 620 {lab=awake}
N 40 740 80 740 {lab=awake}
N 40 840 80 840 {lab=awake}
N 120 590 120 500 {lab=vdd}
N 120 620 150 620 {lab=vdd}
N 150 620 150 500 {lab=vdd}
N 120 650 120 710 {lab=dis}
N 120 680 240 680 {lab=dis}
N 120 770 120 810 {}
N 120 870 120 1000 {lab=vss}
N 120 740 150 740 {lab=vss}
N 120 840 150 840 {lab=vss}
N 150 740 150 1000 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 700 0 0 {name=Mdischarge_vvp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 900 0 0 {name=Mdischarge_vvc l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 700 0 0 {name=l14 sig_type=std_logic lab=dis}
C {lab_pin.sym} 440 900 0 0 {name=l15 sig_type=std_logic lab=dis}
C {lab_pin.sym} 550 760 0 1 {name=l16 sig_type=std_logic lab=vss}
N 360 600 840 600 {lab=vvp}
N 360 800 840 800 {lab=vvc}
N 440 700 480 700 {lab=dis}
N 440 900 480 900 {lab=dis}
N 520 670 520 600 {lab=vvp}
N 520 730 520 760 {lab=vss}
N 520 700 550 700 {lab=vss}
N 550 700 550 760 {lab=vss}
N 520 760 550 760 {lab=vss}
N 520 870 520 800 {lab=vvc}
N 520 930 520 1000 {lab=vss}
N 520 900 550 900 {lab=vss}
N 550 900 550 1000 {lab=vss}
T {The PMOS is on in power-down,
the stacked NMOS off.} -200 1030 0 0 0.2 0.2 {}
T {0.6 um brings about 26 pF on vvp, and 0.3 um
about 10 pF on vvc, near 0 V within 1 us at ss_cold.} 300 1030 0 0 0.2 0.2 {}
T {Rail sensing} 840 380 0 0 0.3 0.3 {}
C {sram_power_ctrl_sensor.sym} 900 600 0 0 {name=xsense_vvp}
C {sram_power_ctrl_sensor.sym} 900 800 0 0 {name=xsense_vvc}
C {lab_pin.sym} 900 550 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 650 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 750 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 850 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1020 600 0 0 {name=l21 sig_type=std_logic lab=vvp_low}
C {lab_wire.sym} 1020 800 0 0 {name=l22 sig_type=std_logic lab=vvc_low}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 600 0 0 {name=Mrails_up_a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 700 0 0 {name=Mrails_up_b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 880 0 0 {name=Mrails_down_a l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 880 0 0 {name=Mrails_down_b l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1090 880 0 0 {name=l23 sig_type=std_logic lab=vvp_low}
C {lab_wire.sym} 1450 760 0 0 {name=l24 sig_type=std_logic lab=rails_up}
N 960 600 1280 600 {lab=vvp_low}
N 1090 880 1130 880 {lab=vvp_low}
N 960 800 1240 800 {lab=vvc_low}
N 1240 700 1240 880 {lab=vvc_low}
N 1240 700 1280 700 {lab=vvc_low}
N 1240 880 1280 880 {lab=vvc_low}
N 1320 570 1320 500 {lab=vdd}
N 1320 600 1350 600 {lab=vdd}
N 1320 700 1350 700 {lab=vdd}
N 1350 700 1350 500 {lab=vdd}
N 1320 630 1320 670 {}
N 1320 730 1320 850 {lab=rails_up}
N 1170 850 1170 820 {lab=rails_up}
N 1170 820 1320 820 {lab=rails_up}
N 1320 760 1540 760 {lab=rails_up}
N 1170 910 1170 1000 {lab=vss}
N 1170 880 1200 880 {lab=vss}
N 1200 880 1200 1000 {lab=vss}
N 1320 910 1320 1000 {lab=vss}
N 1320 880 1350 880 {lab=vss}
N 1350 880 1350 1000 {lab=vss}
T {rails_up rises once both rails are up. Series pull-ups
off in power-down, and 0.6 um raises rails_up within
0.2 ns. Narrowest pull-downs.} 840 1030 0 0 0.2 0.2 {}
T {Release delay} 1540 380 0 0 0.3 0.3 {}
T {rails_up is delayed by 0.7 ns at ff, 85 C to 1.3 ns at ss, 85 C. Each
0.4 um by 0.4 um load is at 0 V gate bias in power-down.} 1540 420 0 0 0.2 0.2 {}
C {sram_power_ctrl_step_slow.sym} 1600 760 0 0 {name=xrelease1}
N 1600 710 1600 500 {lab=vdd}
N 1600 810 1600 1000 {lab=vss}
N 1660 760 1840 760 {lab=release_1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 660 0 0 {name=Mrelease1_load l=0.4u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1730 760 1730 660 {lab=release_1}
N 1770 630 1770 500 {lab=vdd}
N 1770 690 1800 690 {lab=vdd}
N 1800 690 1800 500 {lab=vdd}
N 1770 660 1800 660 {lab=vdd}
C {lab_wire.sym} 1750 760 0 0 {name=l25 sig_type=std_logic lab=release_1}
C {sram_power_ctrl_step_medium.sym} 1900 760 0 0 {name=xrelease2}
N 1900 710 1900 500 {lab=vdd}
N 1900 810 1900 1000 {lab=vss}
N 1960 760 2140 760 {lab=release_2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2050 860 0 0 {name=Mrelease2_load l=0.4u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2030 760 2030 860 {lab=release_2}
N 2070 890 2070 1000 {lab=vss}
N 2070 830 2100 830 {lab=vss}
N 2100 830 2100 1000 {lab=vss}
N 2070 860 2100 860 {lab=vss}
C {lab_wire.sym} 2050 760 0 0 {name=l26 sig_type=std_logic lab=release_2}
C {sram_power_ctrl_step_slow.sym} 2200 760 0 0 {name=xrelease3}
N 2200 710 2200 500 {lab=vdd}
N 2200 810 2200 1000 {lab=vss}
N 2260 760 2440 760 {lab=release_3}
C {sg13g2_pr/sg13_lv_pmos.sym} 2350 660 0 0 {name=Mrelease3_load l=0.4u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2330 760 2330 660 {lab=release_3}
N 2370 630 2370 500 {lab=vdd}
N 2370 690 2400 690 {lab=vdd}
N 2400 690 2400 500 {lab=vdd}
N 2370 660 2400 660 {lab=vdd}
C {lab_wire.sym} 2350 760 0 0 {name=l27 sig_type=std_logic lab=release_3}
C {sram_power_ctrl_step_medium.sym} 2500 760 0 0 {name=xrelease4}
N 2500 710 2500 500 {lab=vdd}
N 2500 810 2500 1000 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2650 860 0 0 {name=Mrelease4_load l=0.4u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2630 760 2630 860 {lab=rails_late}
N 2670 890 2670 1000 {lab=vss}
N 2670 830 2700 830 {lab=vss}
N 2700 830 2700 1000 {lab=vss}
N 2670 860 2700 860 {lab=vss}
C {lab_pin.sym} 2760 760 0 1 {name=l29 sig_type=std_logic lab=rails_late}
N 2560 760 2760 760 {lab=rails_late}
T {Release} 40 1180 0 0 0.3 0.3 {}
C {lab_pin.sym} -300 1300 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -300 1800 0 0 {name=l31 sig_type=std_logic lab=vss}
N -300 1300 2000 1300 {lab=vdd}
N -300 1800 2000 1800 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1380 0 0 {name=Mrelease_up_a l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 1380 0 0 {name=Mrelease_up_b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1380 0 0 {name=Mrelease_up_c l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1520 0 0 {name=Mrelease_down_a l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1620 0 0 {name=Mrelease_down_b l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1720 0 0 {name=Mrelease_down_c l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 40 1380 0 0 {name=l32 sig_type=std_logic lab=wake}
C {lab_pin.sym} 290 1380 0 0 {name=l33 sig_type=std_logic lab=wake_late}
C {lab_pin.sym} 540 1380 0 0 {name=l34 sig_type=std_logic lab=rails_late}
C {lab_pin.sym} 540 1520 0 0 {name=l35 sig_type=std_logic lab=rails_late}
C {lab_pin.sym} 540 1620 0 0 {name=l36 sig_type=std_logic lab=wake_late}
C {lab_pin.sym} 540 1720 0 0 {name=l37 sig_type=std_logic lab=wake}
C {lab_wire.sym} 760 1450 0 0 {name=l38 sig_type=std_logic lab=release_n}
N 40 1380 80 1380 {lab=wake}
N 290 1380 330 1380 {lab=wake_late}
N 540 1380 580 1380 {lab=rails_late}
N 540 1520 580 1520 {lab=rails_late}
N 540 1620 580 1620 {lab=wake_late}
N 540 1720 580 1720 {lab=wake}
N 120 1350 120 1300 {lab=vdd}
N 120 1380 150 1380 {lab=vdd}
N 150 1380 150 1300 {lab=vdd}
N 370 1350 370 1300 {lab=vdd}
N 370 1380 400 1380 {lab=vdd}
N 400 1380 400 1300 {lab=vdd}
N 620 1350 620 1300 {lab=vdd}
N 620 1380 650 1380 {lab=vdd}
N 650 1380 650 1300 {lab=vdd}
N 120 1410 120 1450 {lab=release_n}
N 120 1450 620 1450 {lab=release_n}
N 370 1410 370 1450 {lab=release_n}
N 620 1410 620 1490 {lab=release_n}
N 620 1550 620 1590 {}
N 620 1650 620 1690 {}
N 620 1750 620 1800 {lab=vss}
N 620 1520 650 1520 {lab=vss}
N 620 1620 650 1620 {lab=vss}
N 620 1720 650 1720 {lab=vss}
N 650 1520 650 1800 {lab=vss}
T {release_n falls once wake, wake_late and rails_late
are all high. 1 um raises it at once on entry, and
the other pull-ups are on in power-down. The stack
of three is off in power-down, and 2 um drives
release_n low within 0.3 ns.} -200 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1420 0 0 {name=Mreleased_up l=0.3u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1580 0 0 {name=Mreleased_down l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 1040 1500 0 0 {name=l39 sig_type=std_logic lab=release}
N 620 1450 840 1450 {lab=release_n}
N 840 1420 840 1580 {lab=release_n}
N 840 1420 880 1420 {lab=release_n}
N 840 1580 880 1580 {lab=release_n}
N 920 1390 920 1300 {lab=vdd}
N 920 1420 950 1420 {lab=vdd}
N 950 1420 950 1300 {lab=vdd}
N 920 1450 920 1550 {lab=release}
N 920 1500 1140 1500 {lab=release}
N 920 1610 920 1800 {lab=vss}
N 920 1580 950 1580 {lab=vss}
N 950 1580 950 1800 {lab=vss}
T {4 um drives 14 um of clamp
and hold gates, off in power-
down and long for leakage.
The NMOS pulls release low
at once on entry.} 780 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1420 0 0 {name=Mclamp_up l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1560 0 0 {name=Mclamp_down l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1660 0 0 {name=Mclamp_foot l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1140 1420 1140 1560 {lab=release}
N 1140 1560 1140 1660 {lab=release}
N 1140 1420 1180 1420 {lab=release}
N 1140 1560 1180 1560 {lab=release}
N 1140 1660 1180 1660 {lab=release}
N 1220 1390 1220 1300 {lab=vdd}
N 1220 1420 1250 1420 {lab=vdd}
N 1250 1420 1250 1300 {lab=vdd}
N 1220 1450 1220 1530 {lab=clamp_on}
N 1220 1490 1400 1490 {lab=clamp_on}
N 1220 1590 1220 1630 {}
N 1220 1690 1220 1800 {lab=vss}
N 1220 1560 1250 1560 {lab=vss}
N 1220 1660 1250 1660 {lab=vss}
N 1250 1560 1250 1800 {lab=vss}
T {4 um raises 16 clamp gates
within 0.2 ns of wake. The
stack is wide to release 16
clamps within 0.3 ns, and
off in power-down.} 1140 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1420 0 0 {name=Mhold_up l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1560 0 0 {name=Mhold_down l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1660 0 0 {name=Mhold_foot l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 1500 0 0 {name=l40 sig_type=std_logic lab=release}
N 1600 1500 1640 1500 {lab=release}
N 1640 1420 1640 1560 {lab=release}
N 1640 1560 1640 1660 {lab=release}
N 1640 1420 1680 1420 {lab=release}
N 1640 1560 1680 1560 {lab=release}
N 1640 1660 1680 1660 {lab=release}
N 1720 1390 1720 1300 {lab=vdd}
N 1720 1420 1750 1420 {lab=vdd}
N 1750 1420 1750 1300 {lab=vdd}
N 1720 1450 1720 1530 {lab=hold}
N 1720 1490 1900 1490 {lab=hold}
N 1720 1590 1720 1630 {}
N 1720 1690 1720 1800 {lab=vss}
N 1720 1560 1750 1560 {lab=vss}
N 1720 1660 1750 1660 {lab=vss}
N 1750 1560 1750 1800 {lab=vss}
T {3 um raises 17 hold gates
within 0.2 ns of wake. The
stack is off in power-down,
and 1.5 um releases 17 holds
within 0.3 ns.} 1640 1830 0 0 0.2 0.2 {}
T {Run and data-reset delay} 40 1990 0 0 0.3 0.3 {}
C {lab_pin.sym} -300 2100 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -300 2560 0 0 {name=l42 sig_type=std_logic lab=vss}
N -300 2100 2300 2100 {lab=vdd}
N -300 2560 2300 2560 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2240 0 0 {name=Mreset_up l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2360 0 0 {name=Mreset_down l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 200 2300 0 0 {name=l43 sig_type=std_logic lab=reset}
N -200 2300 40 2300 {lab=rst_n}
N 40 2240 40 2360 {lab=rst_n}
N 40 2240 80 2240 {lab=rst_n}
N 40 2360 80 2360 {lab=rst_n}
N 120 2210 120 2100 {lab=vdd}
N 120 2240 150 2240 {lab=vdd}
N 150 2240 150 2100 {lab=vdd}
N 120 2270 120 2330 {lab=reset}
N 120 2300 280 2300 {lab=reset}
N 120 2390 120 2560 {lab=vss}
N 120 2360 150 2360 {lab=vss}
N 150 2360 150 2560 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2200 0 0 {name=Mrun_up_a l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2300 0 0 {name=Mrun_up_b l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 2460 0 0 {name=Mrun_down_a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2460 0 0 {name=Mrun_down_b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 2380 0 0 {name=l44 sig_type=std_logic lab=release_n}
C {lab_wire.sym} 640 2360 0 0 {name=l45 sig_type=std_logic lab=run}
N 280 2200 280 2460 {lab=reset}
N 280 2200 480 2200 {lab=reset}
N 280 2460 330 2460 {lab=reset}
N 400 2380 440 2380 {lab=release_n}
N 440 2300 440 2460 {lab=release_n}
N 440 2300 480 2300 {lab=release_n}
N 440 2460 480 2460 {lab=release_n}
N 520 2170 520 2100 {lab=vdd}
N 520 2200 550 2200 {lab=vdd}
N 520 2300 550 2300 {lab=vdd}
N 550 2300 550 2100 {lab=vdd}
N 520 2230 520 2270 {}
N 520 2330 520 2430 {lab=run}
N 370 2430 370 2400 {lab=run}
N 370 2400 520 2400 {lab=run}
N 370 2490 370 2560 {lab=vss}
N 370 2460 400 2460 {lab=vss}
N 400 2460 400 2560 {lab=vss}
N 520 2490 520 2560 {lab=vss}
N 520 2460 550 2460 {lab=vss}
N 550 2460 550 2560 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2240 0 0 {name=Mcore_reset_up l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2360 0 0 {name=Mcore_reset_down l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2460 0 0 {name=Mcore_reset_foot l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 960 2300 0 0 {name=l46 sig_type=std_logic lab=core_reset}
N 520 2360 740 2360 {lab=run}
N 740 2240 740 2360 {lab=run}
N 740 2360 740 2460 {lab=run}
N 740 2240 780 2240 {lab=run}
N 740 2360 780 2360 {lab=run}
N 740 2460 780 2460 {lab=run}
N 820 2210 820 2100 {lab=vdd}
N 820 2240 850 2240 {lab=vdd}
N 850 2240 850 2100 {lab=vdd}
N 820 2270 820 2330 {lab=core_reset}
N 820 2300 1040 2300 {lab=core_reset}
N 820 2390 820 2430 {}
N 820 2490 820 2560 {lab=vss}
N 820 2360 850 2360 {lab=vss}
N 820 2460 850 2460 {lab=vss}
N 850 2360 850 2560 {lab=vss}
T {The reset PMOS is off while rst_n is high and long for
leakage, and the NMOS is a small input load. run rises
once released and out of reset. Its series pull-ups are
off in power-down, and 1.5 um raises run within 0.2 ns.
The 0.6 um pull-down stops the controller at once on entry.} -200 2590 0 0 0.2 0.2 {}
T {core_reset drives the data chain and rst_data_n.
The stack is off in power-down, and 2 um lowers
core_reset within 0.15 ns.} 660 2590 0 0 0.2 0.2 {}
T {The falling edge of the data reset is delayed by about 1 ns.
Each 0.4 um by 0.4 um load is at 0 V gate bias in power-down.} 1040 1990 0 0 0.2 0.2 {}
C {sram_power_ctrl_step_medium.sym} 1100 2300 0 0 {name=xdata1}
N 1100 2250 1100 2100 {lab=vdd}
N 1100 2350 1100 2560 {lab=vss}
N 1160 2300 1340 2300 {lab=data_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 2400 0 0 {name=Mdata1_load l=0.4u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1230 2300 1230 2400 {lab=data_1}
N 1270 2430 1270 2560 {lab=vss}
N 1270 2370 1300 2370 {lab=vss}
N 1300 2370 1300 2560 {lab=vss}
N 1270 2400 1300 2400 {lab=vss}
C {lab_wire.sym} 1250 2300 0 0 {name=l47 sig_type=std_logic lab=data_1}
C {sram_power_ctrl_step_medium.sym} 1400 2300 0 0 {name=xdata2}
N 1400 2250 1400 2100 {lab=vdd}
N 1400 2350 1400 2560 {lab=vss}
N 1460 2300 1640 2300 {lab=data_2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 2200 0 0 {name=Mdata2_load l=0.4u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1530 2300 1530 2200 {lab=data_2}
N 1570 2170 1570 2100 {lab=vdd}
N 1570 2230 1600 2230 {lab=vdd}
N 1600 2230 1600 2100 {lab=vdd}
N 1570 2200 1600 2200 {lab=vdd}
C {lab_wire.sym} 1550 2300 0 0 {name=l48 sig_type=std_logic lab=data_2}
C {sram_power_ctrl_step_medium.sym} 1700 2300 0 0 {name=xdata3}
N 1700 2250 1700 2100 {lab=vdd}
N 1700 2350 1700 2560 {lab=vss}
N 1760 2300 1940 2300 {lab=data_3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 2400 0 0 {name=Mdata3_load l=0.4u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1830 2300 1830 2400 {lab=data_3}
N 1870 2430 1870 2560 {lab=vss}
N 1870 2370 1900 2370 {lab=vss}
N 1900 2370 1900 2560 {lab=vss}
N 1870 2400 1900 2400 {lab=vss}
C {lab_wire.sym} 1850 2300 0 0 {name=l49 sig_type=std_logic lab=data_3}
C {sram_power_ctrl_step_medium.sym} 2000 2300 0 0 {name=xdata4}
N 2000 2250 2000 2100 {lab=vdd}
N 2000 2350 2000 2560 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2150 2200 0 0 {name=Mdata4_load l=0.4u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2130 2300 2130 2200 {lab=core_reset_late}
N 2170 2170 2170 2100 {lab=vdd}
N 2170 2230 2200 2230 {lab=vdd}
N 2200 2230 2200 2100 {lab=vdd}
N 2170 2200 2200 2200 {lab=vdd}
C {lab_pin.sym} 2260 2300 0 1 {name=l51 sig_type=std_logic lab=core_reset_late}
N 2060 2300 2260 2300 {lab=core_reset_late}
T {Data and core resets} 40 2700 0 0 0.3 0.3 {}
C {lab_pin.sym} -300 2800 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -300 3260 0 0 {name=l53 sig_type=std_logic lab=vss}
N -300 2800 1500 2800 {lab=vdd}
N -300 3260 1500 3260 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2920 0 0 {name=Mdata_up_b l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2920 0 0 {name=Mdata_up_a l=0.3u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3060 0 0 {name=Mdata_down_a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3160 0 0 {name=Mdata_down_b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -100 2920 0 0 {name=l54 sig_type=std_logic lab=core_reset_late}
C {lab_pin.sym} -100 3160 0 0 {name=l55 sig_type=std_logic lab=core_reset}
N -100 2920 80 2920 {lab=core_reset_late}
N 40 2920 40 3060 {lab=core_reset_late}
N 40 3060 280 3060 {lab=core_reset_late}
N -100 3160 280 3160 {lab=core_reset}
N 240 3160 240 2920 {lab=core_reset}
N 240 2920 280 2920 {lab=core_reset}
N 120 2890 120 2800 {lab=vdd}
N 120 2920 160 2920 {lab=vdd}
N 160 2920 160 2800 {lab=vdd}
N 320 2890 320 2800 {lab=vdd}
N 320 2920 360 2920 {lab=vdd}
N 360 2920 360 2800 {lab=vdd}
N 120 2950 120 3000 {lab=rst_data_n}
N 120 3000 320 3000 {lab=rst_data_n}
N 320 2950 320 3030 {lab=rst_data_n}
N 320 3090 320 3130 {}
N 320 3190 320 3260 {lab=vss}
N 320 3060 360 3060 {lab=vss}
N 320 3160 360 3160 {lab=vss}
N 360 3060 360 3260 {lab=vss}
N 320 3000 560 3000 {lab=rst_data_n}
N 560 2860 560 3160 {lab=rst_data_n}
T {The 4 um pull-up raises the reset line of 20 registers
within 0.25 ns at ss_cold. The late one is off in
power-down. Both are long for leakage. The series
pull-down serves the data registers.} -200 3290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2920 0 0 {name=Mcore_gate_run l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2920 0 0 {name=Mcore_gate_data l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 3060 0 0 {name=Mcore_gate_a l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 3160 0 0 {name=Mcore_gate_b l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 3060 0 0 {name=l56 sig_type=std_logic lab=run}
C {lab_wire.sym} 1100 3000 0 0 {name=l57 sig_type=std_logic lab=core_n}
N 700 3060 980 3060 {lab=run}
N 740 2920 740 3060 {lab=run}
N 740 2920 780 2920 {lab=run}
N 560 3160 980 3160 {lab=rst_data_n}
N 940 3160 940 2920 {lab=rst_data_n}
N 940 2920 980 2920 {lab=rst_data_n}
N 820 2890 820 2800 {lab=vdd}
N 820 2920 860 2920 {lab=vdd}
N 860 2920 860 2800 {lab=vdd}
N 1020 2890 1020 2800 {lab=vdd}
N 1020 2920 1060 2920 {lab=vdd}
N 1060 2920 1060 2800 {lab=vdd}
N 820 2950 820 3000 {lab=core_n}
N 820 3000 1020 3000 {lab=core_n}
N 1020 2950 1020 3030 {lab=core_n}
N 1020 3000 1140 3000 {lab=core_n}
N 1020 3090 1020 3130 {}
N 1020 3190 1020 3260 {lab=vss}
N 1020 3060 1060 3060 {lab=vss}
N 1020 3160 1060 3160 {lab=vss}
N 1060 3060 1060 3260 {lab=vss}
T {The pull-ups are on in power-down, so their width
costs no leakage. The series pair lets core_n fall
only once run and rst_data_n are both high, so the
data registers leave reset first. 2 um drives 5 um
of gate.} 600 3290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2940 0 0 {name=Mcore_drive_up l=0.3u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3080 0 0 {name=Mcore_drive_down l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1140 2940 1140 3080 {lab=core_n}
N 1140 2940 1180 2940 {lab=core_n}
N 1140 3080 1180 3080 {lab=core_n}
N 1220 2910 1220 2800 {lab=vdd}
N 1220 2940 1250 2940 {lab=vdd}
N 1250 2940 1250 2800 {lab=vdd}
N 1220 2970 1220 3050 {lab=rst_core_n}
N 1220 3010 1400 3010 {lab=rst_core_n}
N 1220 3110 1220 3260 {lab=vss}
N 1220 3080 1250 3080 {lab=vss}
N 1250 3080 1250 3260 {lab=vss}
T {4 um raises rst_core_n within 0.15 ns and holds
it while 16 output latches switch, long for leakage.
The NMOS clears the controller and output latches
at once on entry.} 1200 3290 0 0 0.2 0.2 {}

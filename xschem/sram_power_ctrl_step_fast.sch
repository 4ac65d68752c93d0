v {xschem version=3.4.7 file_version=1.2
* =============================================================================
* sram_power_ctrl_step_fast.sch: fast-rising delay step of the power sequencer
* =============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=in}
C {opin.sym} 200 -30 0 0 {name=p2 lab=out}
C {iopin.sym} -200 -160 0 1 {name=p3 lab=vdd}
C {iopin.sym} -200 220 0 1 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=Mup l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 20 0 0 {name=Mdown l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=Mfoot l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -200 -160 60 -160 {lab=vdd}
N -200 220 60 220 {lab=vss}
N -200 0 -20 0 {lab=in}
N -20 -80 -20 20 {lab=in}
N -20 20 -20 120 {lab=in}
N 20 -110 20 -160 {lab=vdd}
N 20 -80 60 -80 {lab=vdd}
N 60 -80 60 -160 {lab=vdd}
N 20 -50 20 -10 {lab=out}
N 20 -30 200 -30 {lab=out}
N 20 50 20 90 {}
N 20 150 20 220 {lab=vss}
N 20 20 60 20 {lab=vss}
N 20 120 60 120 {lab=vss}
N 60 20 60 220 {lab=vss}
T {Off in power-down. 0.3 um by 0.3 um rises at once,
so wake_late follows a rising wake ahead of the rails.} 100 -120 0 0 0.2 0.2 {}
T {Stacked narrow pull-down for leakage.} 100 60 0 0 0.2 0.2 {}
